# Reference charge drawn at the array centre

## What failed
The first layouts of the reference charge put Cr of each side at the centre of the array, next
to its a unit, with its two switches in the switch column like the other switches. k_p then ran
about 125 um, up the bus column from the lowest band and along the centre channel to Cr.
Extracted, k_p carried 11.6 to 13.2 fF to its own a plate along the way, nearly all the
reference charge that was needed, and 3.4 to 9.5 fF to vss, the outputs and the phase lines.
With a 2.6 um Cr the input over reference ratio of the integrator1 bench read 0.93 to 0.94 at
tt, and 0.967 with a 1.5 um Cr. The common modes of the integrator bench after 48 cycles at
fast rose by up to 2.7 mV, against 0.9 mV of margin on common_mode_2. A layout that guarded k_p
with the other side's a plate kept the ratio down but lowered p1 to 0.954 at tt. The
real-number model with the tt parameters, equal gains and p1 = 0.955 gave a dead zone of 0.45%
of full scale, over the 0.4% limit.

These layouts were extracted with `signoff extract` and their netlists simulated with the
integrator1 and integrator decks outside the sign-off flow. The model was run through the
functions of scripts/model_bench.py.

## Cause
C1 resets every fF on k_p each cycle. Coupled to its own a plate it adds reference charge, and
coupled to the other a plate it only adds leak. Coupled to vss, a reference or an output, it
carries the references' mid-point, where k_p is charged in phase 1, into C1 near vdd/4 every
cycle, which lifts the common mode. A phase line is worse: taking 0.5 fF from ph2 to k_p lowered
the first integrator's common mode as much as taking 3 fF from vss. No guard arrangement kept
a route of that length both under the needed Cr and clear of vss.

## Fix
Cr now lies in the channel under the dummy beside its own switches, so k_p is a few um of
Metal4 from the switches to the Cr tap, over a sap_b strip inside the array. Cr's matching
hardly matters: only the sum of the two sides enters the differential charge, and a 1% error on
it moves the ratio by less than 0.001. The strays of k_p are now 2.9 fF to vss, 0.9 fF to
its own a plate, 0.4 fF to its output, 0.2 fF to the other a plate and 0.13 fF to ph1.
