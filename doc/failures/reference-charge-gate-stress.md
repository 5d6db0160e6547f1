# Reference charge pulled the a plates further below ground

## What failed
With Cr beside its switches, the gate stress bench at fast and 0 C read 1.3224 V against the
1.32 V limit, at the refp PMOS of sap_b. The plate held refn and dipped to -34 mV while that
switch's gate was held off at 1.288 V, 5 mV lower than without the reference charge. The figure
came from `signoff sim signoff/bazel.toml` with the gate stress bench among others, whose row
runs at fast and 0 C.

## Cause
When ph1 falls, the input switches open and the a plates float with about 30 fF each to ground,
so every fC coupled into them shows. k_p coupled 0.25 fF to ph1, mostly where the Metal2 drops
of its switch pads ran beside the ph1 bus. When san_b holds refp, the k_p switch on ph1 opens
early, k_p follows the rest of the fall of ph1, and Cr passes about a third of that swing onto
sap_b. With that coupling taken out of the extracted netlist by hand, the bench read 1.3189 V
again, as before the reference charge.

## Fix
k_p now leaves its switches through stacked vias into Metal4, with the riser between the two
switches left of the switch column. That brings its coupling to ph1 to 0.13 fF. A 9.8 fF MIM
from each a plate to vss, on Cr's lower plate, makes the plates heavier while they float. The
gate stress now peaks at the refp PMOS of sbp_b, as before the reference charge, a little lower
than then. The a plates themselves now stay further from the limit than before.
