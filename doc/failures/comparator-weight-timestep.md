# Comparator weight search stopped at slow

## What failed
When the comparator weight bench took its input levels from the parameters cm1 and cm2, so
that the model's characteriser could set them, the spec run at slow stopped in the ninth step
of the first case with "Timestep too small" on node clk, 76 ns after the clock edge, while the
latch was resolving an input 0.4 mV from its trip point. The same search had run through at
slow before the change, and the characteriser's runs of the changed deck ran through at every
corner.

## Cause
The levels were the same to within a rounding step. The parser evaluated vdd/4 + cm1 where the
control section had computed vsupply/4 + 0.02, and the last bit of the input level differs. Near
its trip point the extracted latch regenerates from a few hundred microvolts, and the
truncation-error control of that step is sensitive enough that a change in the last bit of an
input level decides whether it converges. We did not find a solver setting that removes it.

## Fix
The control section computes the levels as before, vsupply/4 plus the offset that the
parameter gives, so the spec run repeats the earlier arithmetic and figures exactly
(`signoff sim signoff/bazel.toml comparator_weight --corner slow`: weight 0.1880, weight_full
0.1969). A run that stops still voids its figures, so a recurrence fails the row or the model
bench rather than passing.
