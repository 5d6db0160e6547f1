# Leakage case with the stack middle at -0.3 V

## What failed
The switch leakage bench holds, beside the steady off states, the stack middle at -0.3 V against
an input switch and a refn switch with their gates at 0 V. At fast, 70 C they conduct 1.1 uA
(middle_na), far above the 0.5 nA leakage limit. No width, length or stacking can fix it, since
the device next to the node always has Vgs = +0.3 V.

## Cause
The -0.3 V figure comes from a stack middle that is released alone: it would start phase 2 at
vcm + vin - refp. In the circuit the three stack switches of a side close on one gate, and the
charges of the two Cs on the middle node cancel, so the middle starts phase 2 near
(vcm + v1) / 2 and stays there. In the integrator bench over 48 cycles the lowest stack-middle
voltage is -46 mV at tt and +47 mV at slow (fast was not looked at). The few tens of mV below
ground on the plates come from the top plate following its bottom plate when a DAC switch
closes in phase 1, while the input switch is on.

## Fix
leak_na, the row's figure, covers the steady off states with plates from 0 V to vdd and reads
0.32 nA at fast. The gate stress bench, which drives integrator1 from the modulator's own phase
generator and doublers at +-0.5 full scale, prints the lowest stack-middle voltage
(middle_min_mv). It reads +57.3 mV at tt, +79.1 mV at slow, +50.9 mV at fast and 0 C and
+53.8 mV at fast and 70 C, and +49.1 mV at the lowest crossing (ff, 0.65 V, 0 C, wcs passives),
from `signoff sim` of the gate_stress bench at each corner and from `make crossings`. The
integrator bench's -46 mV at tt came from its stand-in phases. Since the middle never goes below
ground, the -0.3 V case was taken out of the switch leakage bench, and the cases with a plate at
0 V bound the middle's leakage. Own row stack_middle_low holds the lowest voltage at 0 mV or more
at fast and 0 C. A stack driven by separate gates, which could let the middle dip, must be
checked again.
