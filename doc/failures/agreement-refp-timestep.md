# Agreement runs stopped on refp

## What failed
The CI run of commit 640693f stopped the agreement bench's transistor run at slow (764.1 us) and
at fast (123.28 us, the start of a rising clock edge) with "timestep too small" and "trouble with
node refp". The modulator bench, the same deck at +0.25 full scale, ran through at every corner.
The same CI run stopped one of the 30 mismatch samples of the comparator_mismatch bench at slow
on node clk, 160 ns after the clock edge of an offset search step.

## Cause
refp and refn reached the modulator through 1 kOhm with 5 fF of wire as their only capacitance,
a time constant of 5 ps. We take it that the refp switches' gates couple into that node at the
doublers' edges and that the solver cut its step to follow it until it gave up. Which edge does so is chaotic: the
run at fast failed with the refp doublers' 6 um precharge devices (commit 873ec26) and ran past
130 us with 0.35 um, and none of the runs before that commit stopped.

A copy of the agreement deck at fast, stopped at 130 us (ngspice on the deck that the CI run
wrote, with the sign-off run's model files):

| refp and refn | refp doublers' precharge | result |
|---|---|---|
| 1 kOhm | 6 um | stopped at 123.281 us on refp, as in CI |
| 1 kOhm | 0.35 um | ran to 130 us |
| 1 kOhm with 10 pF to ground | 6 um | ran to 130 us |

The mismatch sample failed in the deck whose search steps start their clock edge at 200 ns
(commit 7cc515c). The earlier deck, with the edge at 2 us, had run all 30 samples at slow with
the present comparator layout.

## Fix
bench/modulator.sp decouples refp and refn by 10 pF each, as at a reference pin, which makes
their time constant 10 ns. The comparator_mismatch bench is back to the deck of commit 726fa5b,
so its shorter search is not kept; the comparator_weight bench keeps its shorter search, which
ran at every corner.
