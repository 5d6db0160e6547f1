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

## On the final blocks

`make crossings` was run on commit bc08718, with integrator1 (its gains matched by Cr), the
comparator (latch twins mirrored) and the refp doublers (3 um precharge devices) as they now
stand, integrator1 and the comparator from their extracted layouts. Every row was met. The
Status column is signoff's own wording, which names the schematic because the other blocks are
not drawn.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| transistors, extracted comparator: rail-to-rail decision for a 1 mV overdrive | at most 200 | 132.83 | ns | slow | 8.65 | 132.83 | met on the schematic |
| transistors, peak boosted gate voltage | at most 1.32 | 1.2797 | V | fast_wcs temp=0 | 1.0812 | 1.2797 | met on the schematic |
| transistors, clock cycles after the supply ramp until every boosted gate first reaches 1.7 times the supply | at most 8 | 2 | cycles | slow | 2 | 2 | met on the schematic |
| transistors, worst off-leakage of the booster-driven switches, each in the orientation it sees | at most 0.5 | 0.3165 | nA | fast_wcs | 0.00057221 | 0.3165 | met on the schematic |
| transistors: weight a of the v1 pair against the v2 pair, 20 mV of v1, both inputs 20 mV above vcm | at least 0.15, at most 0.25 | 0.15625 |  | fast_wcs | 0.15625 | 0.18799 | met on the schematic |
| transistors: weight a at 90 mV of v1, the swing that the modulator shows | at least 0.12, at most 0.34 | 0.15001 |  | fast_wcs | 0.15001 | 0.19613 | met on the schematic |
| transistors: weight a with v1's common mode 15 mV above v2's | at least 0.12 | 0.13062 |  | slow | 0.13062 | 0.15015 | met on the schematic |
| transistors: weight a with v1's common mode 15 mV below v2's | at most 0.34 | 0.25757 |  | slow_bcs | 0.16479 | 0.25757 | met on the schematic |
| transistors, estimate: comparator noise at the summing input, .noise density weighted by the preamplifier's integration window | at most 1 | 0.3611 | mV | fast_hot_low | 0.2963 | 0.3611 | met on the schematic |
| transistors: every doubler's boosted level at the end of its phase, over the supply, at every corner | at least 1.7 | 1.7066 |  | fast_hot_low | 1.7066 | 1.7982 | met on the schematic |
| transistors: level shifter delay into a decimator flip-flop, at both ends of the logic supply | at most 100 | 7.7472 | ns | slow vdd_logic=1.08 | 3.3118 | 7.7472 | met on the schematic |
| transistors: refp plate error at the fall of ph1e, 7 DAC time constants at 0.55 V | at most 0.5 | 0.0028144 | mV | slow_bcs | 0.0018128 | 0.0028144 | met on the schematic |
| transistors: worst gate-to-terminal voltage of every device in the phases, doublers and integrators at +-0.5 full scale | at most 1.32 | 1.3086 | V | fast_wcs temp=0 | 1.2048 | 1.3086 | met on the schematic |
| transistors: lowest voltage of integrator1's stack middle nodes at +-0.5 full scale, so no switch there conducts forward | at least 0 | 42.204 | mV | fast_wcs temp=0 | 42.204 | 78.296 | met on the schematic |
| transistors: refp switch gate held off by its doubler for 40 cycles with full load, lowest level in the last cycle over the supply | at least 1.7 | 1.7749 |  | fast_hot_low | 1.7749 | 1.9165 | met on the schematic |
| transistors: time during which phase 2 is on while a DAC switch is still on | at most 0 | 0 | ns | slow | 0 | 0 | met on the schematic |

The margins that the crossings narrow most:
- doubler_level is 1.7066 at fast_hot_low, where ff leakage meets the low supply, and 1.7115 at
  fast. The ph1 doubler carries two more switches since Cr was added.
- gate_stress is 1.3086 V at fast_wcs and 0 C. From 3 um of precharge length on, the row is set
  by the ph2 doubler's level shifter, no longer by a refp PMOS.
- comparator_weight is 0.1563 at fast_wcs and fast, 0.006 over its limit.

## History

The first run with the drawn blocks (commit 050afd5) missed two rows at fast_wcs. The extracted
comparator's systematic offset of -1.1 mV at fast exceeded the 1 mV overdrive, so it made no
decision, and gate_stress read 1.3201 V at 0 C, where a refp PMOS's plate dips about 31 mV below
ground while its gate is held near 2 vdd. Mirroring the comparator's latch twins (commit 5d3d28b)
and 6 um precharge devices in the refp doublers (commit 873ec26) met both (run of commit 640693f:
8.65 ns and 1.3086 V). Both mends were withdrawn when CI runs of the whole modulator stopped with
"timestep too small" on refp, and came back once that stop was traced to a NaN in the kit's PSP
model (the note Transistor runs stopped on refp). The comparator layout came back unchanged and
the refp doublers with 3 um devices, which give the same gate_stress and hold the refp gates
higher.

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
