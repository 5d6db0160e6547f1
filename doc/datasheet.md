# Bazel datasheet

Bazel converts a differential sensor voltage into a single-bit stream at 256 kHz. It is a
second-order delta-sigma modulator whose integrators have no amplifier: the first one stacks two
precharged sampling capacitors in series on each side and charge-shares them with C1, which
gives a passive gain of about two, and the second one is a plain switched-capacitor low-pass.
A sinc3 decimator by 256 in the 1.2 V domain turns the bitstream into 25-bit words at 1 kS/s.

Every figure is labelled by what it was made on. Extracted figures are ngspice 45 runs with the
IHP SG13G2 models in which integrator1, the comparator or both are extracted from their layouts
(capacitance only), and every other block comes from its hand-written netlist, which carries
junction areas and estimated wire loads. Schematic figures use the netlists alone. Model figures
are the real-number model in Icarus Verilog with the parameters that block decks measure at the
same corner. Its noise is an estimate: the comparator's from .noise, weighted by the
preamplifier's integration window, and the kT/C of integrator1 from its extracted capacitors,
since ngspice's devices are silent in a transient. Unless a row says otherwise, the figures are
from the CI run of commit 892db9b (`.ci/run` in a clean clone), as in the README.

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

The decimator's ports (clk, rst_n, bit, data[24:0], valid) are listed in the README.

## Operating conditions

| corner | process | vdd | vdd_logic | temperature |
|---|---|---|---|---|
| tt | typical | 0.60 V | 1.20 V | 27 C |
| slow | ss, wcs passives | 0.55 V | 1.08 V | 0 C |
| fast | ff, bcs passives | 0.65 V | 1.32 V | 70 C |

## Performance

| parameter | made on | condition | value | limit |
|---|---|---|---|---|
| SNDR in 250 Hz, -6 dBFS at 89.8 Hz, 65536 samples, lowest of 8 noise seeds | model | tt, slow, fast | 71.9, 70.2, 71.4 dB | 56 dB (62 dB at tt, stretch) |
| the same, mean of the 8 seeds | model | tt, slow, fast | 72.5, 72.1, 72.6 dB | |
| SNDR with three times the comparator noise, lowest of 8 seeds | model | tt, slow, fast | 69.50, 69.35, 69.19 dB | 56 dB |
| DC offset of the tone streams | model | tt, slow, fast | 0.010, 0.001, 0.66% of full scale | |
| inputs around zero at exactly half density | model | tt, slow, fast | 0.35, 0.35, 0.25% of full scale | 0.4% |
| ones-density at +0.25 full scale | extracted integrator1 and comparator | tt, slow, fast | 0.625, 0.625, 0.625 | 0.605 to 0.645 |
| model against transistors on that density, same input, cycles and start | extracted integrator1 and comparator, model | tt, slow, fast | 0, 0, 0.0039 (one count in 256) | 0.01 |
| rms of v1 at the end of phase 1, model against transistors | extracted integrator1 and comparator, model | tt, slow, fast | 0.60, 0.55, 3.42% | 10% |
| power from vdd, refp, vcm and the 1.2 V domain | extracted integrator1 and comparator | tt | 0.242 uW | 1.0 uW (0.5 uW stretch) |
| comparator decision, 1 mV at the summing input | extracted comparator | slow | 132.8 ns | 200 ns |
| comparator decision, +-50 mV, 30 mismatch samples | extracted comparator | slow | 131.0 ns worst | 500 ns |
| comparator offset sigma at the summing input | extracted comparator | slow, 30 samples | 2.82 mV | 10 mV |
| comparator noise at the summing input | extracted comparator, estimate from .noise | tt, slow, fast | 0.32, 0.30, 0.35 mV | 1 mV |
| boosted gate at the end of its phase, over vdd | schematic doublers, extracted integrator1 load | slow, 30 samples | 1.788 worst | 1.7 |
| boosted gate peak | schematic doublers, extracted integrator1 load | fast, 0 C | 1.275 V | 1.32 V |
| worst gate-to-terminal voltage of the phase generator, doublers and integrators at +-0.5 full scale | extracted integrator1, schematic doublers | fast, 0 C | 1.308 V | 1.32 V |
| doubler start-up after a 10 us supply ramp | schematic doublers, extracted integrator1 load | every corner | 2 cycles | 8 cycles |
| off-leakage of a booster-driven switch | schematic | fast, 70 C | 0.317 nA | 0.5 nA |
| decimator droop at 250 Hz against DC | RTL | | 2.736 dB | 2.6 to 2.8 dB |
| decimator words against a direct sum, 949 words | RTL | | 0 failures | 0 |
| unknown output bits after reset | RTL | | 0 | 0 |
| decimator setup and hold slack, slow and fast, 5% derate | flow | | 1406.8 and 0.12 ns | 0 or more |
| decimator routing and DRC violations | flow | | 0 | 0 |

The SNDR leaves out only bins 0 and 1 of the 65536-point spectrum, where a periodic Hann window
puts DC, so the tone streams' DC offset is not counted as noise and is given in its own row.
At fast that offset comes from the model's leak, a bound that puts the worst switch's leakage on
one side of C1 for a whole period.

## Model parameters

The model bench measures these at each corner with the blocks' own decks and prints them
(`signoff sim signoff/bazel.toml model --corner C`). The comparator's weight and offset are
searched at the common modes that the integrator bench settles to.

| parameter | tt | slow | fast | from |
|---|---|---|---|---|
| p1 | 0.9623 | 0.9627 | 0.9615 | integrator bench, extracted integrator1 |
| p2 | 0.9488 | 0.9488 | 0.9485 | integrator bench |
| stacking gain, input | 1.729 | 1.741 | 1.708 | integrator bench |
| stacking gain, reference | 1.738 | 1.757 | 1.707 | integrator bench |
| Cs2 share of v1 - v2 | 0.0141 | 0.0138 | 0.0142 | integrator bench |
| integrator common modes against vcm | +20.5, +22.7 mV | +18.0, +20.3 mV | +24.4, +26.3 mV | integrator bench, fixed point of the fitted cycle map |
| weight a, v1 within 20 mV | 0.181 | 0.197 | 0.160 | comparator weight deck at those common modes |
| weight at 90 mV of v1 (secant) | 0.175 | 0.204 | 0.154 | same |
| offset at the summing input | -0.02 mV | 0.00 mV | -0.05 mV | same |
| comparator noise, rms | 0.32 mV | 0.30 mV | 0.35 mV | .noise, estimate |
| kT/C on v1 a cycle, rms | 12.0 uV | 10.8 uV | 13.7 uV | extracted Cs and C1, estimate |
| leak on v1 a cycle | 5.5 uV | 0.42 uV | 284 uV | worst switch leakage on one side for a period, a bound |
| loop filter zero, p2 - (1 - p2)/a | 0.6652 | 0.6885 | 0.6265 | held to 0.45 to 0.78 |

The integrator bench is 48 cycles long, and the two common modes settle together over some 40
cycles. The characteriser fits the map from one pair of cycles to the next to both common modes
and takes its fixed point, which a 200-cycle run at slow and fast matched within 0.5 mV. The
whole modulator at +0.25 full scale settles within 3 mV of these (+21.4 and +25.4 mV at tt).

## Choices for this kit

- Supply. The sg13_lv devices have thresholds near 0.5 V at slow and 0 C, so 0.55 V is about
  the lowest supply at which a gate boosted to twice the supply still turns a switch hard on
  and a PMOS pair at vcm still has overdrive. The top of the range is set by the gate limit of
  the boosted switches: twice 0.65 V is 1.3 V.
- vcm at vdd/4. At a vdd/2 common mode neither input pair of the preamplifier has overdrive at
  slow (0.275 V against thresholds near 0.5 V). A PMOS pair at vdd/4 sees about 0.41 V. Both
  integrators and Cs2 return to vcm, a third bench reference fed like refp and refn.
- PMOS refp switches. A boosted NMOS can't pass refp = vdd, because at slow its gate at 1.7
  vdd ends about 0.2 V below threshold, and a device wide enough to settle leaks 5 to 10 nA at
  fast. The refp switches are PMOS, on with the gate at 0 V and held off at the boosted level,
  so every booster-driven switch is held off hard.
- 1.32 V on a boosted gate. sg13_lv is a 1.2 V device, and 1.32 V (1.2 V and 10%) is taken as
  the limit for every gate-to-terminal voltage in the phase generator, the doublers and the
  integrators. The two 1.2 V level shifters are not held to it. On each falling input edge
  their internal node xb dips below ground for about a nanosecond, which puts more than 1.32 V
  across the gates of their output inverter and cross-coupled PMOS when vdd_logic is 1.2 V or
  more. Each doubler charges a pump capacitor to vdd and stacks it on vdd, so its peak follows
  the supply and is highest at 0.65 V (the boosted gate peak in the table above). The stack
  switches close together so that the middle node never drops below ground, which would add
  its excursion across a boosted gate.
- Loop weight a = 0.2. The comparator sums v2 and a times v1, which puts the loop filter's zero
  at p2 - (1 - p2)/a. At a = 1 that zero sits next to the second pole and the loop acts as a
  first-order one, with a dead zone of 1.35% of full scale around zero. At a = 0.1 the weight
  halves for every 21 mV between the integrators' common modes at slow. a = 0.2 keeps 70 dB or
  more in the loop-weight sweep from a = 0.1 to 0.3, and is set by finger count (ten fingers
  for the v2 pair, two for the v1 pair). The sweep and the choice are in the note Loop weight.
- Capacitors. Cs is 0.3 pF, one 14.14 um cap_cmim unit. At OSR 512 its kT/C is 18 dB under the
  quantisation noise, so it is set by power and by the ratio to the plate parasitics. C1 is 16
  units a side for p1 = 0.97 (0.962 extracted). Cs2 is 50 fF and C2 0.95 pF for p2 = 0.95, so
  Cs2 takes only 1.5% of v1 - v2 when it connects.

## Area

| block | area | source |
|---|---|---|
| integrator1 | 29,443 um2 | drawn |
| comparator | 1,559 um2 | drawn |
| decimator | 22,597 um2 of standard cells on a 68,025 um2 die | the OpenROAD flow |

integrator2, the phase generator, the doublers and the level shifters are not drawn.

## Design values

| item | value | reason |
|---|---|---|
| Cs | 0.3 pF, one 14.14 um cap_cmim unit | kT/C is 18 dB under the quantisation noise at OSR 512, so Cs is set by power and parasitic ratio |
| C1 | 4.8 pF a side, 16 units of 14.14 um in a common-centroid array | p1 = 0.962 extracted |
| Cr | 10.8 fF a side, a 2.63 um cap_cmim beside its switches | matches the input and reference stacking gains within 1% on the extracted block |
| Cs2, C2 | 50 fF and 0.95 pF a side | p2 = 0.95, and Cs2 takes only 1.5% of v1 - v2 when it connects |
| comparator input pairs | PMOS, 0.4 um fingers of 0.5 um length: ten a device for v2, two for v1, common centroid | weight a = 0.2 by finger count, input common mode vcm = vdd/4 |
| doubler pump | two cap_cmim of 14 to 18 um a side per instance | end level 1.7 vdd or more at slow, peak 2 vdd at most |
| total MIM (estimate from the netlists) | about 11,900 um2 | integrator1 7,200, integrator2 1,330, doublers 3,350 |

The stacking gain is about 1.7 instead of 2, because the node between the two stacked
capacitors carries the lower plate of one Cs and wiring, which share in phase 2. Those strays
split the gains as well: the ones charged to the reference lower the reference gain alone, and
the ones charged to the input raise the input gain, which put the input gain 8.8% above the
reference gain in the first drawn array. Cr matches them. It is a small MIM capacitor on each
side between a node k and the side's own a plate. In phase 1 k takes the other side's selected
reference through a ph1 switch, so Cr holds the difference of the two references, and in phase
2 k joins C1 while the a plate returns to vcm. The charge it delivers has the reference's sign,
and the two sides' charges cancel in common mode. The model carries both gains, as measured.

## Plots

![Model spectrum](model_spectrum.png)

The model's output spectrum at slow and noise seed 7, the corner and seed with the lowest SNDR
(70.2 dB), from the model bench's bitstream in the CI run, Hann window, normalised to the tone.
The dashed line is the 250 Hz band edge.

![Density against DC input](model_transfer.png)

The model's ones-density at tt against DC input, less the ideal (1 + input)/2, over 16384
cycles a point, with the transistor points of the modulator bench (+0.25 full scale, CI run)
and of `make transfer` (-0.15 full scale, on the same commit) at tt, each over 256 cycles. The
offset from the ideal reaches 0.0046 at the ends of the range, of which the ratio of the input
and reference stacking gains, 0.995 at tt, makes 0.002. The transistor points lie 0.0012
(+0.25) and 0.0001 (-0.15) from the model's curve, under a third of a count in 256. Over the
same 256 cycles and start, the model gives 160 ones at +0.25 full scale, as the transistors do,
and 108 at -0.15 against the transistors' 109.

![Modulator at tt](modulator_tt.png)

The last 24 cycles of the modulator bench at tt: the differential outputs of both integrators,
their common modes against vcm, and the bit.

![Doubler start-up at tt](doubler_tt.png)

Four of the seven boosted gates from the supply ramp, doubler bench at tt.

![integrator1](integrator1_layout.png) ![comparator](comparator_layout.png)

The layouts of integrator1 (159.0 by 185.2 um) and the comparator (30.6 by 51.0 um), drawn
from the GDS that `make layout` builds.

All plots were made by `make plots` (`scripts/plot_model.py`, `scripts/plot_modulator.py` and
`scripts/plot_layout.py`) from the run folders of the CI run and of `make transfer` on the same
commit.
