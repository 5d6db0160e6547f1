# Stacking gain lost to the Cs routing of the first drawn array

## What failed
The first two cuts of the drawn integrator1 passed DRC and LVS, but on the extracted netlist
the integrator bench gave a reference stacking gain of 1.59 at tt (first cut) and 1.52 at slow
(second cut), against 1.97 for the schematic without plate estimates. The input gain fell less
(1.89 and 1.75), so the ratio of input to reference gain rose to 1.19 and 1.15. At +0.25 full
scale the ones-density is 0.5 + 0.125 times that ratio, which puts it at the 0.645 limit.

## Cause
The bench normalises both gains by the leak 1 - p1, so any capacitance that C1 resets every
cycle without taking reference charge lowers them. Two kinds of parasitic did this:
- The Cs tracks ran in the channels at 0.25 um from the output tracks, the vss shields and
  each other, and the Cs buses at 0.3 um from other buses over 60 to 90 um. The top plate of
  the Cs that joins the output in phase 2 (sbp_t, sbn_t) carried about 40 fF outside its own
  unit, against 2 fF in the schematic estimate. It is charged to the input in phase 1 and
  dumped into C1 in phase 2, so it adds leak and input charge but no reference charge.
- A Cs lower plate beside an output track or bus (22 fF from sap_b to outp in the second cut)
  couples the reference step straight into C1, a second DAC path.

## Fix
- The Cs tracks of a channel sit at its top and bottom, next only to the other plate of their
  own unit, with a 1 um gap to the output and vss tracks.
- The Cs buses are grouped by unit beside the array, with two empty bus positions between them
  and the output bus.
- The channel tracks start 0.85 um under the units, so all eleven positions fit in the 21.4 um
  row pitch without running under the plates of the next row.

Extracted, sbp_t now carries about 16 fF outside its unit and the stack middle about 30 fF.
The bench gives a ratio of 1.081 to 1.096 over the three corners (reference gain 1.68 to 1.73,
input gain 1.84 to 1.87, p1 0.964 to 0.965), against 1.065 from the schematic with its plate
estimates. This moves the density by a further +0.002 to +0.004 at +0.25 full scale.
