# Dead zone of the model at slow after the gain match

## What failed
With a 12.6 fF Cr, which put the extracted ratio at 0.989 to 1.001, the model bench gave a dead
zone of 0.45% of full scale at slow, against the 0.4% of model_dead_zone. Before the reference
charge the same bench gave 0.35% at slow. Both figures come from `signoff sim
signoff/bazel.toml model --corner slow`, the earlier one with integrator1's layout and schematic
of commit b1a6580 checked out for that run.

## Cause
Matching the gains raises the reference weight by about 8% against the input weight, and C1
resets Cr and the strays of k_p every cycle, which lowers p1 at slow from 0.9652 to 0.9621. In
the real-number model, run with the slow parameters, each of the two costs about one 0.05% step
of dead zone, and slow has the largest comparator weight (0.215). The model also takes its
reference gain from v1 after phase 1, which reads about 1% above the reference weight that the
loop sees over a whole cycle.

## Fix
Cr was made 11.8 fF. The integrator1 bench ratio read 0.994 to 1.005 and the cycle-to-cycle
ratio 1.004 to 1.016 over tt, slow and fast. The model bench gave a dead zone of 0.35%, 0.40%
and 0.30% at tt, slow and fast, so slow sat at the limit with no step to spare. Cr is now
10.8 fF, as the note integrator1's Metal5 plates under the wide-line space tells.

The CI run of commit aa7ade5 then read 0.45% at slow. The weight had been taken at common modes
that the integrator bench extrapolated too far apart, as the note on the integrators' common modes
shows, and with the fitted common modes slow reads 0.35%.
