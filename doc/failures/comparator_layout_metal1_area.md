# Comparator layout failed the Metal1 area rule

## What failed
The first DRC of the drawn comparator gave 70 errors of M1.d (Metal1 area 0.09 um2 at least),
all on source and drain strips of devices 0.5 um wide or less.

## Cause
The PCell's strip is 0.16 um wide and as long as the finger. Under each Via1 we widened it to
0.21 um over 0.29 um, which still leaves a strip of a 0.4 um finger at 0.079 um2.

## Fix
The Metal1 pad under each source or drain via is now 0.21 um by 0.44 um (0.092 um2), and rises
past the top of Activ where the finger is shorter. The strips stay 0.3 um apart or more, and the
next DRC was clean.
