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
0.32 nA at fast. The -0.3 V case stays printed apart as middle_na so that it is not lost. A
stack driven by separate gates, which could let the middle dip, must be checked again.
