# First drawing of the 0.15 um k switches

## What failed
The first layout with Cr beside its switches failed the kit's DRC deck on Gat.d and M1.b at the
gate contacts of the four 0.15 um switches, on M3.d and M4.d at the via pads of k_p and of the
sap_b strip, on V3.c1 where the strip ended on its via, and on TM1.a where the TopMetal1 of the
Cr tap met the PCell's top plate in a 1.55 um neck. An earlier trial had failed LVS because the
n half's Cr top plate was open: its TopMetal1 tap was drawn from the mirrored via towards the
MIM and left the via uncovered.

## Cause
The switch column placed the gate contact w + 0.4 um above the finger and the drain pad at
0.66 um, which is the geometry of a finger of 0.3 um or more. Under 0.3 um the PCell draws a
dogbone: 0.3 um pads at the contacts, with the gate 0.03 um and the drain 0.06 um further right.
The gate poly then passed 0.04 um from a pad and the contact's Metal1 0.12 um from the source's.
The pads of 0.3 by 0.3 um are under the 0.144 um2 minimum area of Metal3 and Metal4. The n half
mirrors x, and a box drawn from a mirrored centre minus a fixed offset lands on the wrong side.

## Fix
Narrow fingers take their own gate and drain offsets and a gate contact 0.65 um above the
finger, clear of the pads. Via pads are at least 0.15 um2, a strip ends 0.15 um past its last
via, and the Cr tap's TopMetal1 covers the whole top plate. Every box of the new structure is
drawn between mirrored end points. `signoff run signoff/integrator1.toml` passes DRC and LVS.
