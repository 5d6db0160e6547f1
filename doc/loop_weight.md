# Loop weight

The comparator sums v2 and a weighted copy of v1, so the loop filter has a zero at
p2 - (1 - p2)/a. At a = 1 that zero sits at 0.90, next to the second pole at 0.95, and the loop
behaves as a first-order one with a dead zone around zero input. We chose a = 0.2. It is set in
circuit/comparator.sp by finger count: the v2 pair has five fingers of the v1 pair's device, and
each tail is scaled with its pair.

## Sweep on the model

The numbers below come from `make loop-sweep` (scripts/loop_sweep.py on model/modulator.sv as of
commit 351a5ce, Icarus Verilog 13), written to build/loop_sweep.txt. The loop is p1 = 0.97,
p2 = 0.95, stacking gains 1.89 (input) and 1.77 (reference), a 3 mV comparator offset and seed 1.
Each DC point has 2048 settling and 16384 counted cycles, so a step of 0.05% of full scale moves
the count by 4.4. The dead zone is the widest run of neighbouring inputs whose density is exactly
0.5. The tone is -6 dBFS at bin 23 of 65536.

| a | dead zone, 1 mV rms noise | dead zone, no noise | SNDR, no noise | SNDR, 1 mV | SNDR, 3 mV |
|---|---|---|---|---|---|
| 0.05 | 0.00% FS (one input) | | | 62.0 dB | |
| 0.06 | 0.00% FS (one input) | | | 64.8 dB | |
| 0.08 | 0.00% FS (one input) | | | 70.5 dB | |
| 0.1 | none | 0.15% FS | 78.8 dB | 72.0 dB | 64.1 dB |
| 0.12 | none | | | 73.7 dB | |
| 0.15 | none | 0.25% FS | 76.4 dB | 72.8 dB | 65.0 dB |
| 0.1667 | none | 0.30% FS | 76.5 dB | 73.1 dB | 66.5 dB |
| 0.2 | 0.05% FS | 0.35% FS | 73.6 dB | 73.0 dB | 67.0 dB |
| 0.23 | 0.10% FS | | | 71.5 dB | |
| 0.25 | 0.15% FS | | | 71.9 dB | |
| 0.3 | 0.20% FS | | | 70.0 dB | |
| 0.4 | 0.40% FS | 0.70% FS | 68.8 dB | 68.7 dB | 65.9 dB |
| 0.6 | 0.65% FS | | | 68.0 dB | |
| 1 | 1.05% FS | 1.35% FS | 65.0 dB | 62.7 dB | 64.5 dB |

At +0.25 full scale with 1 mV of noise, the share of 256-cycle windows whose count lies within
one of the long-run density is 97.1% at a = 0.1, 99.5% at 0.15, 99.9% at 0.2 and 100% at 1. The
v1 swing shrinks with a, from 24.6 mV rms at 0.1 to 19.8 mV at 0.2. A start from v1 = v2 = 0 needs
no settling in the model at any weight: the first 256-cycle window is already within one count.

## Choice

- Every weight from 0.1 to 0.3 gives 70 dB or more with 1 mV of noise. At a = 0.05, the lowest
  weight swept, the model still gives 62 dB, where the plan had estimated 56 dB at 0.06.
- With 3 mV of noise, three times the planning estimate, 0.2 gives the best figure (67.0 dB).
- a = 0.2 keeps 99.9% of 256-cycle windows within one count, which the agreement row needs. At
  0.1 it is 97%.
- The dead zone at 0.2 is 0.05% of full scale with 1 mV of noise and 0.35% without, against
  1.05% and 1.35% at a = 1.
- The weight moves with the difference between the integrators' common modes. The comparator
  weight bench at slow gives 0.138 and 0.276 for a split of +15 and -15 mV, a factor of 2 over
  30 mV, and the sweep shows at least 70 dB over that whole range.

## Weight on transistors

The comparator weight bench searches the v2 input at which the decision turns for v1 at +x and -x,
with both inputs 20 mV above vcm as in the modulator, and takes a = (trip(-x) - trip(+x)) / 2x.
Figures from `signoff sim signoff/bazel.toml comparator_weight --corner C` on the schematic, in
this change:

| corner | a, 20 mV of v1 | a, 90 mV of v1 | a, v1 15 mV above v2 | a, v1 15 mV below v2 |
|---|---|---|---|---|
| tt | 0.199 | 0.195 | 0.170 | 0.226 |
| slow | 0.201 | 0.215 | 0.138 | 0.276 |
| fast | 0.192 | 0.188 | 0.179 | 0.205 |

The own rows hold a within 0.15 to 0.25 at 20 mV, within 0.12 to 0.34 at 90 mV, and within the
same bounds at a 15 mV split. The modulator bench holds the split itself within 15 mV
(common_mode_split).
