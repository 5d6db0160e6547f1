# Bazel datasheet

Bazel converts a differential sensor voltage into a single-bit stream at 256 kHz. It is a
second-order delta-sigma modulator whose integrators have no amplifier: the first one stacks two
precharged sampling capacitors in series on each side and charge-shares them with C1, which
gives a passive gain of about two, and the second one is a plain switched-capacitor low-pass.
integrator1 and the comparator are drawn, and every figure below is simulated with their
extracted layouts (capacitance only) and with the other blocks' hand-written netlists, which
carry junction areas and estimated wire loads, in ngspice 45 with the IHP SG13G2 models. No
figure is from the model yet.

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | input | differential input, common mode vdd/2, linear range +-0.5 full scale |
| refp, refn | input | references, refp = vdd and refn = 0, full scale = refp - refn |
| vcm | input | integrator common mode, vdd/4 |
| clk | input | 256 kHz clock, 0 to vdd, phase 1 while high |
| bit_logic | output | bitstream in the 1.2 V domain, valid at the falling clk edge |
| clk_logic | output | clock in the 1.2 V domain |
| vdd | supply | 0.55 to 0.65 V |
| vdd_logic | supply | 1.08 to 1.32 V |
| vss | supply | ground |

## Operating conditions

| corner | process | vdd | vdd_logic | temperature |
|---|---|---|---|---|
| tt | typical | 0.60 V | 1.20 V | 27 C |
| slow | ss, wcs passives | 0.55 V | 1.08 V | 0 C |
| fast | ff, bcs passives | 0.65 V | 1.32 V | 70 C |

## Performance

Figures from the CI run of commit 7731099 (`.ci/run` in a clean clone), as in the README.

| parameter | condition | value | limit |
|---|---|---|---|
| ones-density at +0.25 full scale | tt, slow, fast | 0.641, 0.633, 0.641 | 0.605 to 0.645 |
| power from vdd, refp, vcm and the 1.2 V domain | tt | 0.233 uW | 1.0 uW |
| power of the 1.2 V domain (shifters) | tt | 0.022 uW | |
| comparator decision, 1 mV at the summing input | slow | 135 ns | 200 ns |
| comparator decision, +-50 mV, 30 mismatch samples | slow | 149 ns worst | 500 ns |
| comparator offset sigma at the summing input | slow, 30 samples | 2.1 mV | 10 mV |
| comparator noise at the summing input (estimate from .noise) | tt, slow, fast | 0.35 mV worst | 1 mV |
| comparator weight a | tt, slow, fast | 0.178, 0.188, 0.160 | 0.15 to 0.25 |
| boosted gate at the end of its phase, over vdd | slow, 30 samples | 1.795 worst (doubler bench loaded by the drawn integrator1, `signoff sim` after the CI run) | 1.7 |
| boosted gate at the end of its phase, over vdd | fast | 1.718 (same run) | 1.7 |
| boosted gate peak | fast, 0 C | 1.288 V | 1.32 V |
| worst gate-to-terminal voltage at +-0.5 full scale | fast, 0 C | 1.319 V | 1.32 V |
| doubler start-up after a 10 us supply ramp | every corner | 2 cycles | 8 cycles |
| off-leakage of a booster-driven switch | fast, 70 C | 0.317 nA | 0.5 nA |
| integrator common modes against vcm | every corner | +19.6 to +29.1 mV | +-30 mV |
| level shifter delay into a flip-flop input | every corner, 1.08 and 1.32 V | 7.7 ns worst | 100 ns |
| refp plate error at the fall of ph1e | slow | 0.003 mV | 0.5 mV |

Not yet available: the model's SNDR, the agreement between model and transistors, and every
figure of the decimator.

## Area

| block | area |
|---|---|
| integrator1 | 27,692 um2 |
| comparator | 1,585 um2 |

The other blocks are not drawn yet.

## Design values

| item | value | reason |
|---|---|---|
| Cs | 0.3 pF, one 14.14 um cap_cmim unit | kT/C is 18 dB under the quantisation noise at OSR 512, so Cs is set by power and parasitic ratio |
| C1 | 4.8 pF a side, 16 units of 14.14 um in a common-centroid array | p1 = 0.965 extracted |
| Cs2, C2 | 50 fF and 0.95 pF a side | p2 = 0.95, and Cs2 takes only 1% of v1 - v2 when it connects |
| comparator input pairs | PMOS, 0.4 um fingers of 0.5 um length: ten a device for v2, two for v1, common centroid | weight a = 0.2 by finger count, input common mode vcm = vdd/4 |
| doubler pump | two cap_cmim of 14 to 18 um a side per instance | end level 1.7 vdd or more at slow, peak 2 vdd at most |
| total MIM (estimate from the netlists) | about 11,900 um2 | integrator1 7,200, integrator2 1,330, doublers 3,350 |

On the extracted integrator1 the stacking gain is 1.68 to 1.73 for the reference and 1.84 to
1.87 for the input instead of 2, and p1 is 0.964 to 0.965, over tt, slow and fast (integrator1
bench of `signoff/integrator1.toml` in the CI run of commit 7731099). The node between the two stacked capacitors
carries the lower plate of one Cs, and the Cs top plate that joins the output carries about
16 fF of wiring, both of which share in phase 2. The model has to carry both gains.

## Plots

![Modulator at tt](modulator_tt.png)

The last 24 cycles of the modulator bench at tt: the differential outputs of both integrators,
their common modes against vcm, and the bit. Made by `make plots` (`scripts/plot_modulator.py`)
from the run folder of the modulator bench in the CI run of commit 7731099.

![Doubler start-up at tt](doubler_tt.png)

Four of the seven boosted gates from the supply ramp, doubler bench at tt in the same run,
made by the same script.

![integrator1](integrator1_layout.png) ![comparator](comparator_layout.png)

The layouts of integrator1 (161.7 by 186.4 um with its margin) and the comparator (32.6 by
54.0 um), drawn from the GDS that `make layout` builds, by `scripts/plot_layout.py`.
