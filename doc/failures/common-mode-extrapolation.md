# Integrators' common modes taken from a one-exponential extrapolation

## What failed
The CI run of commit aa7ade5 failed model_dead_zone at slow with 0.45% of full scale, against
0.4%. The model took a = 0.2124 at slow, the comparator weight at the common modes that the
integrator bench's extrapolation gave (cm1 +18.15 mV, cm2 +23.39 mV against vcm). The modulator
bench at the same corner settled to +20.03 and +22.83 mV.

## Cause
The integrator bench is 48 cycles long, and it extrapolated each common mode on its own from
three windows six cycles apart, as if it settled as one exponential. The two common modes settle
together (Cs2 carries v1's common mode into C2 every cycle), with time constants of about 13 and
39 cycles. The extrapolation put cm2 3 to 4 mV too high, and in weak inversion at slow the
weight rises about 2.7% a millivolt of split, so a read 8% high. In the model, a at slow sets the
dead zone in steps: 0.45% at 0.2124, 0.40% at 0.206 and 0.35% from 0.202 down to 0.180. These
steps come from the DC sweep of scripts/model_bench.py on the slow parameters of that CI run
with a and a_full scaled together, run once outside CI.

We ran bench/integrator.sp lengthened to 200 cycles (the same alternating pattern, written by
`integrator_gate(..., cycles=200)` of bench/sources.py, and a 781.25 us transient) once at slow
and at fast on the tree of aa7ade5, outside CI, and set the mean of its last ten cycles beside
the old extrapolation and the new fit of the 48-cycle run:

| corner | extrapolation of the 48-cycle run | fit of the 48-cycle run | 200-cycle run, last ten cycles |
|---|---|---|---|
| slow | +18.15, +23.39 mV | +18.65, +20.91 mV | +18.39, +20.47 mV |
| fast | +24.56, +31.40 mV | +25.02, +27.16 mV | +25.02, +27.30 mV |

## Fix
The bench writes both common modes over the whole run (integrator_cm.txt), and the characteriser
fits the map c[j+1] = M c[j] + b of the two cycle-pair means from cycle 14 on and takes its fixed
point. The fit of the 48-cycle run lands within 0.5 mV of the 200-cycle run at both corners. The
comparator weight at slow is then taken at a split of 2.3 mV instead of 5.2 mV.
