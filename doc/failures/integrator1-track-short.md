# Switch lines on the Cs track heights after the channel moved up

## What failed
When the channel tracks were moved up to start 0.85 um under each row of units, LVS found
13 NMOS and 3 PMOS in the layout against 14 and 4 in the schematic, with sap_b and sbp_b as one
net. DRC found two Metal4 stubs under the 0.144 um2 minimum area (M4.d).

## Cause
The switch slots still started 0.15 um above their row, so the drain line of the first refp
switch lay at the height of the sbp_b track of the same row. Both are Metal3, and the track
runs from its bus across the line's bus. The shortest tap stubs, from a unit's Via4 to the
second track, were 0.595 um by 0.2 um (0.119 um2).

## Fix
The first device of a band now starts 1.2 um above its row (SLOT_Y), clear of every track of
that row, and every tap stub is drawn at least 0.745 um long (0.149 um2).
