# Transistor runs stopped on refp

## What failed
The CI run of commit 640693f stopped the agreement bench's transistor run at slow (764.1 us) and
at fast (123.28 us, the start of a rising clock edge) with "timestep too small" and "trouble with
node refp". The modulator bench, the same deck at +0.25 full scale, ran through at every corner.
The same CI run stopped one of the 30 mismatch samples of the comparator_mismatch bench at slow
on node clk, 160 ns after the clock edge of an offset search step.

## What was tried
Commit 873ec26 had given the refp doublers 6 um precharge devices (the note Refp switch gate over
the limit while its plate is kicked below ground), and none of the runs before it stopped on
refp. refp and refn reach the modulator through 1 kOhm, with 5 fF of wire as their only
capacitance, a time constant of 5 ps, so decoupling was tried first. A copy of the agreement deck
at fast, stopped at 130 us (ngspice on the deck that the CI run wrote, with the sign-off run's
model files):

| refp and refn | refp doublers' precharge | result |
|---|---|---|
| 1 kOhm | 6 um | stopped at 123.281 us on refp, as in CI |
| 1 kOhm | 0.35 um | ran to 130 us |
| 1 kOhm with 10 pF to ground | 6 um | ran to 130 us |

With 10 pF on refp and refn (commit a4e1a90), the CI run then stopped the modulator bench at
slow at 568.8 us, 0.22 us after a rising clock edge, again on refp. So the node's time constant
was not the cause, or not the only one, and the cause is not isolated.

## Fix
The 6 um precharge devices were withdrawn together with the decoupling (commit 286b19d), which
brought the doublers and the modulator bench back to commit 3274514. The CI run of 286b19d then
stopped the modulator bench at slow at 541.5 us, 0.24 us after a rising clock edge, on refp
again. The failures at slow all fall 0.22 to 0.24 us after a rising edge, about when the refp
switches close after a decision. The only other change to the transistor runs since 3274514, the
comparator layout of commit 5d3d28b, was withdrawn as well (commit 609564d), which makes every
transistor run the same as in the CI run of 3274514, which ended all of them. The cause of the
stops is not isolated: we take it that the decision's new timing put the refp switches' closing
next to another edge, but this was not checked.

The comparator_mismatch bench is back to the deck of commit 726fa5b, whose 30 samples at slow
had run with the mirrored comparator layout, so its shorter search (commit 7cc515c) is not kept.
The comparator_weight bench keeps its shorter search, which ran at every corner.
