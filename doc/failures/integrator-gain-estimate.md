# Stacking gain estimate read the Cs2 share as leak

## What failed
The first estimate from a held bit gave p1 = 0.958 and a stacking gain of 1.38, against 0.970 and
about 1.9 expected from the capacitor ratios.

## Cause
The estimate took v1 once a cycle and fitted v1[n+1] = p1 v1[n] + (1 - p1) g x. In phase 1 Cs2
connects to C1 while it still holds v2, and takes 1% of (v1 - v2) from v1. During a held bit v2
lags v1, so this share looked like extra leak, which lowered p1, and g = b / (1 - p1) came out
low by the ratio of the two leaks. A second slip hid in the plate error: ngspice reads
`max(a, b)` as the maximum of one complex number, not of two values.

## Fix
v1 is now sampled after phase 1 and after phase 2, and only the phase-2 step is fitted, so p1
and the gain belong to the first integrator alone. The Cs2 share is printed apart as cs2_kick
(0.0104 at tt, against Cs2 / (C1 + Cs2) = 0.0103). The two held bits give the input and the
reference weights separately. Every worst case is now taken with explicit comparisons.
