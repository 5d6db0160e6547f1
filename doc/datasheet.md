# Bazel datasheet

Bazel converts a differential sensor voltage into a single-bit stream at 256 kHz. It is a
second-order delta-sigma modulator whose integrators have no amplifier: the first one stacks two
precharged sampling capacitors in series on each side and charge-shares them with C1, which
gives a passive gain of about two, and the second one is a plain switched-capacitor low-pass.
A sinc3 decimator by 256 in the 1.2 V domain turns the bitstream into 25-bit words at 1 kS/s.

Every figure is labelled by where it comes from. Transistor figures are ngspice 45 runs with
the IHP SG13G2 models, with integrator1 and the comparator extracted from their layouts
(capacitance only) and the other blocks from their hand-written netlists, which carry junction
areas and estimated wire loads. Model figures are the real-number model in Icarus Verilog with
the parameters that block decks measure at the same corner. Its noise is an estimate: the
comparator's from .noise, weighted by the preamplifier's integration window, and the kT/C of
integrator1 from its extracted capacitors, since ngspice's devices are silent in a transient.
Unless a row says otherwise, the figures are from the CI run of commit 3274514 (`.ci/run` in a
clean clone), as in the README.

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

| parameter | source | condition | value | limit |
|---|---|---|---|---|
| SNDR in 250 Hz, -6 dBFS at 89.8 Hz, 65536 samples | model | tt, slow, fast | 74.5, 73.3, 74.5 dB | 56 dB (62 dB at tt, stretch) |
| SNDR with three times the comparator noise | model | tt, slow, fast | 71.0, 72.4, 72.4 dB | 56 dB |
| inputs around zero at exactly half density | model | tt, slow, fast | 0.30, 0.30, 0.25% of full scale | 0.4% |
| ones-density at +0.25 full scale | transistors | tt, slow, fast | 0.641, 0.633, 0.641 | 0.605 to 0.645 |
| ones-density at -0.15 full scale, transistors and model | transistors, model | tt, slow, fast | 0.418 and 0.418, 0.418 and 0.422, 0.418 and 0.422 | within 0.01 |
| rms of v1 at the end of phase 1, model against transistors | transistors, model | tt, slow, fast | 1.4, 6.2, 3.3% | 10% |
| power from vdd, refp, vcm and the 1.2 V domain | transistors | tt | 0.233 uW | 1.0 uW (0.5 uW stretch) |
| comparator decision, 1 mV at the summing input | transistors | slow | 135 ns | 200 ns |
| comparator decision, +-50 mV, 30 mismatch samples | transistors | slow | 149 ns worst | 500 ns |
| comparator offset sigma at the summing input | transistors | slow, 30 samples | 2.1 mV | 10 mV |
| comparator noise at the summing input | transistors, estimate from .noise | tt, slow, fast | 0.32, 0.30, 0.35 mV | 1 mV |
| boosted gate at the end of its phase, over vdd | transistors | slow, 30 samples | 1.795 worst | 1.7 |
| boosted gate peak | transistors | fast, 0 C | 1.290 V | 1.32 V |
| worst gate-to-terminal voltage at +-0.5 full scale | transistors | fast, 0 C | 1.319 V | 1.32 V |
| doubler start-up after a 10 us supply ramp | transistors | every corner | 2 cycles | 8 cycles |
| off-leakage of a booster-driven switch | transistors | fast, 70 C | 0.317 nA | 0.5 nA |
| decimator droop at 250 Hz against DC | RTL | | 2.736 dB | 2.6 to 2.8 dB |
| decimator words against a direct sum, 949 words | RTL | | 0 failures | 0 |
| unknown output bits after reset | RTL | | 0 | 0 |
| decimator setup and hold slack, slow and fast, 5% derate | flow | | 1406.8 and 0.12 ns | 0 or more |
| decimator routing and DRC violations | flow | | 0 | 0 |

## Model parameters

The model bench measures these at each corner with the blocks' own decks and prints them
(`signoff sim signoff/bazel.toml model --corner C`). The comparator's weight and offset are
searched at the common modes that the integrator bench settles to.

| parameter | tt | slow | fast | from |
|---|---|---|---|---|
| p1 | 0.9648 | 0.9652 | 0.9641 | integrator bench, extracted integrator1 |
| p2 | 0.9488 | 0.9487 | 0.9484 | integrator bench |
| stacking gain, input | 1.859 | 1.869 | 1.836 | integrator bench |
| stacking gain, reference | 1.708 | 1.729 | 1.676 | integrator bench |
| Cs2 share of v1 - v2 | 0.0146 | 0.0143 | 0.0151 | integrator bench |
| integrator common modes against vcm | +19.9, +25.4 mV | +17.1, +20.2 mV | +23.9, +29.4 mV | integrator bench, extrapolated |
| weight a, v1 within 20 mV | 0.189 | 0.203 | 0.167 | comparator weight deck at those common modes |
| weight at 90 mV of v1 (secant) | 0.184 | 0.209 | 0.161 | same |
| offset at the summing input | +0.34 mV | +0.12 mV | +0.93 mV | same |
| comparator noise, rms | 0.32 mV | 0.30 mV | 0.35 mV | .noise, estimate |
| kT/C on v1 a cycle, rms | 11.3 uV | 10.2 uV | 12.9 uV | extracted Cs and C1, estimate |
| leak on v1 a cycle | 5.5 uV | 0.06 uV | 284 uV | worst switch leakage on one side for a period, a bound |
| loop filter zero, p2 - (1 - p2)/a | 0.679 | 0.696 | 0.640 | held to 0.45 to 0.78 |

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
  the limit for every gate-to-terminal voltage. Each doubler charges a pump capacitor to vdd
  and stacks it on vdd, so its peak follows the supply, 1.29 V at 0.65 V, fast, 0 C. The stack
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
  units a side for p1 = 0.97 (0.965 extracted). Cs2 is 50 fF and C2 0.95 pF for p2 = 0.95, so
  Cs2 takes only 1.5% of v1 - v2 when it connects.

## Area

| block | area | source |
|---|---|---|
| integrator1 | 27,692 um2 | drawn |
| comparator | 1,585 um2 | drawn |
| decimator | 22,597 um2 of standard cells on a 68,025 um2 die | the OpenROAD flow |

integrator2, the phase generator, the doublers and the level shifters are not drawn.

## Design values

| item | value | reason |
|---|---|---|
| Cs | 0.3 pF, one 14.14 um cap_cmim unit | kT/C is 18 dB under the quantisation noise at OSR 512, so Cs is set by power and parasitic ratio |
| C1 | 4.8 pF a side, 16 units of 14.14 um in a common-centroid array | p1 = 0.965 extracted |
| Cr | 11.8 fF a side, a 2.75 um cap_cmim beside its switches | matches the input and reference stacking gains within 1% on the extracted block |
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

The model's output spectrum at slow, the corner with the lowest SNDR, from the
model bench's bitstream in the CI run, Hann window, normalised to the tone. The dashed line is
the 250 Hz band edge.

![Density against DC input](model_transfer.png)

The model's ones-density at tt against DC input, less the ideal (1 + input)/2, over 16384
cycles a point, with the transistor points of the modulator bench (+0.25 full scale) and the
agreement bench (-0.15 full scale) at tt, each over 256 cycles. The slope of the offset from
the ideal is the ratio of the input and reference stacking gains. At -0.15 full scale the
transistors lie on the model's curve, and at +0.25 full scale 0.005 above it (1.3 counts in
256).

![Modulator at tt](modulator_tt.png)

The last 24 cycles of the modulator bench at tt: the differential outputs of both integrators,
their common modes against vcm, and the bit.

![Doubler start-up at tt](doubler_tt.png)

Four of the seven boosted gates from the supply ramp, doubler bench at tt.

![integrator1](integrator1_layout.png) ![comparator](comparator_layout.png)

The layouts of integrator1 (161.7 by 186.4 um with its margin) and the comparator (32.6 by
54.0 um), drawn from the GDS that `make layout` builds.

All plots were made by `make plots` (`scripts/plot_model.py`, `scripts/plot_modulator.py` and
`scripts/plot_layout.py`) from the run folders of the CI run.
