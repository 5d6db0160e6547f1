# Crossings of the specification's ranges

The specification's corners tie the process to the supply and the temperature (slow is ss at
0.55 V and 0 C with wcs passives, fast is ff at 0.65 V and 70 C with bcs passives). A block can
also meet the other pairings, so each block's shortest bench was run once at the crossings
below, outside CI.

| corner | MOS | supply | temperature | resistors and capacitors | logic supply |
|---|---|---|---|---|---|
| slow | ss | 0.55 V | 0 C | wcs | 1.08 V |
| fast_hot_low | ff | 0.55 V | 70 C | bcs | 1.32 V |
| slow_bcs | ss | 0.55 V | 0 C | bcs | 1.08 V |
| fast_wcs | ff | 0.65 V | 70 C | wcs | 1.32 V |

The rows that hold a temperature of their own (doubler_peak and gate_stress at 0 C) ran at that
temperature at each crossing. The level shifter row runs at both logic supplies at every
corner, so 0.55 V with 1.32 V logic and 0.65 V with 1.08 V are in CI as well (slow and fast).

## With the drawn blocks

`make crossings` was run again on commit 050afd5, with integrator1 and the comparator simulated
from their extracted layouts (`signoff sim` of the same benches on
signoff/crossings/crossings.toml, without mismatch samples, -j 2, about 20 minutes of wall
time). Two rows were missed, both at fast_wcs (ff at 0.65 V with wcs resistors and capacitors):
- comparator_decision: no decision within the run (printed as 10000 ns) for a 1 mV overdrive at
  70 C. The extracted comparator's systematic offset at fast (-1.1 mV in the CI runs) exceeds
  the overdrive. The row is set at slow, where it holds (135.2 ns), and the offset is within
  the 8 mV budget, but a 1 mV input is not decided in its own direction at fast_wcs.
- gate_stress: 1.3201 V against 1.32 V at 0 C, 0.1 mV over. At fast with bcs passives the CI
  run reads 1.3189 V. The margin was already the thinnest of the design.

Every other row was met. Both misses were listed in `signoff/pending`
(crossing_comparator_decision, crossing_gate_stress), and both are mended in the next section. The Status column is signoff's own wording,
which names the schematic because the other blocks are not drawn.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, extracted comparator: rail-to-rail decision for a 1 mV overdrive | at most 200 | 10000 | ns | fast_wcs | 14.07 | 10000 | missed on the schematic |
| transistors, peak boosted gate voltage | at most 1.32 | 1.2908 | V | fast_wcs temp=0 | 1.0917 | 1.2908 | met on the schematic |
| transistors, clock cycles after the supply ramp until every boosted gate first reaches 1.7 times the supply | at most 8 | 2 | cycles | slow | 2 | 2 | met on the schematic |
| transistors, worst off-leakage of the booster-driven switches, each in the orientation it sees | at most 0.5 | 0.3165 | nA | fast_wcs | 7.4184e-05 | 0.3165 | met on the schematic |
| transistors: weight a of the v1 pair against the v2 pair, 20 mV of v1, both inputs 20 mV above vcm | at least 0.15, at most 0.25 | 0.15991 |  | fast_wcs | 0.15991 | 0.18921 | met on the schematic |
| transistors: weight a at 90 mV of v1, the swing that the modulator shows | at least 0.12, at most 0.34 | 0.15354 |  | fast_wcs | 0.15354 | 0.19775 | met on the schematic |
| transistors: weight a with v1's common mode 15 mV above v2's | at least 0.12 | 0.13062 |  | slow | 0.13062 | 0.15381 | met on the schematic |
| transistors: weight a with v1's common mode 15 mV below v2's | at most 0.34 | 0.25879 |  | slow_bcs | 0.16846 | 0.25879 | met on the schematic |
| transistors, estimate: comparator noise at the summing input, .noise density weighted by the preamplifier's integration window | at most 1 | 0.3611 | mV | fast_hot_low | 0.2963 | 0.3611 | met on the schematic |
| transistors: every doubler's boosted level at the end of its phase, over the supply, at every corner | at least 1.7 | 1.7127 |  | fast_hot_low | 1.7127 | 1.8039 | met on the schematic |
| transistors: level shifter delay into a decimator flip-flop, at both ends of the logic supply | at most 100 | 7.7472 | ns | slow vdd_logic=1.08 | 3.3118 | 7.7472 | met on the schematic |
| transistors: refp plate error at the fall of ph1e, 7 DAC time constants at 0.55 V | at most 0.5 | 0.0056659 | mV | fast_hot_low | 0.0025557 | 0.0056659 | met on the schematic |
| transistors: worst gate-to-terminal voltage of every device in the phases, doublers and integrators at +-0.5 full scale | at most 1.32 | 1.3201 | V | fast_wcs temp=0 | 1.2048 | 1.3201 | missed on the schematic |
| transistors: lowest voltage of integrator1's stack middle nodes at +-0.5 full scale, so no switch there conducts forward | at least 0 | 48.385 | mV | fast_wcs temp=0 | 48.385 | 80.593 | met on the schematic |
| transistors: refp switch gate held off by its doubler for 40 cycles with full load, lowest level in the last cycle over the supply | at least 1.7 | 1.7878 |  | fast_hot_low | 1.7878 | 1.9216 | met on the schematic |
| transistors: time during which phase 2 is on while a DAC switch is still on | at most 0 | 0 | ns | slow | 0 | 0 | met on the schematic |

## Mends withdrawn and restored

Both rows missed at fast_wcs were mended once, and `make crossings` on commit 873ec26 met every
row at the four crossings (comparator_decision 8.65 ns at fast_wcs, gate_stress 1.3086 V):
- the comparator layout with its latch twins mirrored (commit 5d3d28b, the note Extracted
  comparator missed the 1 mV decision);
- 6 um precharge devices in the refp doublers (commit 873ec26, the note Refp switch gate over the
  limit while its plate is kicked below ground).

Both were withdrawn (commits 286b19d and 609564d) after CI runs of the whole modulator stopped
with "timestep too small" on refp. Those stops came from a NaN in the kit's PSP model, which the
transient decks now run through with KLU, so both mends are back: the comparator layout unchanged
(commit 3a94b60) and the refp doublers with 3 um precharge devices (commit 45b5f01). The benches
that they touch were rerun at the crossings, without mismatch samples, and met every row:

| row | fast_wcs | fast_hot_low | slow_bcs |
|---|---|---|---|
| comparator_decision (ns) | 8.65 | 14.41 | 132.08 |
| comparator offset_mv | -0.07 | -0.05 | -0.02 |
| comparator_weight | 0.1563 | 0.1672 | 0.1880 |
| gate_stress at 0 C (V) | 1.3086 | 1.2051 | |
| doubler_level | 1.7545 | 1.7126 | |
| held_refp_gate | 1.7835 | 1.7749 | |
| switch_leakage (nA) | 0.3165 | 0.2879 | |

The commands were `signoff sim signoff/crossings/crossings.toml comparator comparator_weight
--corner fast_wcs,fast_hot_low,slow_bcs --samples 0 -j 2` and the same with `gate_stress doubler
switch_leakage --corner fast_wcs,fast_hot_low`. The whole `make crossings` was not rerun.

## Before the blocks were drawn

The table below is the one that `make crossings` printed when integrator1 and the comparator
were still simulated from their schematics (the same benches, 41 CPU minutes). Every row was
met then.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, extracted comparator: rail-to-rail decision for a 1 mV overdrive | at most 200 | 57.5 | ns | slow | 4.52 | 57.5 | met on the schematic |
| transistors, peak boosted gate voltage | at most 1.32 | 1.2903 | V | fast_wcs temp=0 | 1.092 | 1.2903 | met on the schematic |
| transistors, clock cycles after the supply ramp until every boosted gate first reaches 1.7 times the supply | at most 8 | 2 | cycles | slow | 2 | 2 | met on the schematic |
| transistors, worst off-leakage of the booster-driven switches, each in the orientation it sees | at most 0.5 | 0.3165 | nA | fast_wcs | 7.4184e-05 | 0.3165 | met on the schematic |
| transistors: weight a of the v1 pair against the v2 pair, 20 mV of v1, both inputs 20 mV above vcm | at least 0.15, at most 0.25 | 0.19165 |  | fast_wcs | 0.19165 | 0.20264 | met on the schematic |
| transistors: weight a at 90 mV of v1, the swing that the modulator shows | at least 0.12, at most 0.34 | 0.18745 |  | fast_wcs | 0.18745 | 0.21512 | met on the schematic |
| transistors: weight a with v1's common mode 15 mV above v2's | at least 0.12 | 0.13794 |  | slow | 0.13794 | 0.177 | met on the schematic |
| transistors: weight a with v1's common mode 15 mV below v2's | at most 0.34 | 0.28076 |  | slow_bcs | 0.20386 | 0.28076 | met on the schematic |
| transistors, estimate: comparator noise at the summing input, .noise density weighted by the preamplifier's integration window | at most 1 | 0.4572 | mV | fast_hot_low | 0.388 | 0.4572 | met on the schematic |
| transistors: every doubler's boosted level at the end of its phase, over the supply, at every corner | at least 1.7 | 1.7632 |  | fast_hot_low | 1.7632 | 1.8628 | met on the schematic |
| transistors: level shifter delay into a decimator flip-flop, at both ends of the logic supply | at most 100 | 7.7472 | ns | slow vdd_logic=1.08 | 3.3118 | 7.7472 | met on the schematic |
| transistors: refp plate error at the fall of ph1e, 7 DAC time constants at 0.55 V | at most 0.5 | 0.019621 | mV | fast_hot_low | 0.01179 | 0.019621 | met on the schematic |
| transistors: worst gate-to-terminal voltage of every device in the phases, doublers and integrators at +-0.5 full scale | at most 1.32 | 1.3095 | V | fast_wcs temp=0 | 1.1093 | 1.3095 | met on the schematic |
| transistors: lowest voltage of integrator1's stack middle nodes at +-0.5 full scale, so no switch there conducts forward | at least 0 | 49.079 | mV | fast_wcs temp=0 | 49.079 | 81.655 | met on the schematic |
| transistors: refp switch gate held off by its doubler for 40 cycles with full load, lowest level in the last cycle over the supply | at least 1.7 | 1.7878 |  | fast_hot_low | 1.7878 | 1.9216 | met on the schematic |
| transistors: time during which phase 2 is on while a DAC switch is still on | at most 0 | 0 | ns | slow | 0 | 0 | met on the schematic |

The margins that the crossings narrow most:
- The worst gate-to-terminal voltage is 1.3095 V at fast_wcs and 0 C, 10 mV under the gate
  limit. At fast it is 1.3109 V (`signoff sim` of gate_stress on commit f1dea2d), so it is set
  by the supply, not by the passives.
- The weakest boosted level is 1.763 at fast_hot_low, where ff leakage meets the low supply. At
  fast it is 1.770 (`signoff sim` of the doubler bench on commit f1dea2d).
- The weight with v1's common mode 15 mV above v2's is lowest at slow (0.138), and the bcs
  capacitors move it by 0.004.
