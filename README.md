# Bazel

Bazel is a second-order, single-bit, fully differential delta-sigma modulator with passive
switched-capacitor integrators, for a 0.6 V wearable sweat-chemistry chip on IHP SG13G2. It
digitises an electrochemical or biofuel-cell sensor voltage over a 250 Hz band at a 256 kHz
clock (OSR 512), from one 0.55 to 0.65 V supply over 0 to 70 C. Full scale is the differential
reference, refp minus refn, equal to the supply.

The first integrator has no amplifier. Each side precharges two sampling capacitors Cs to the
input minus the selected reference in phase 1 and stacks them in series between vcm and C1 in
phase 2, so twice the sampled voltage charge-shares with C1 through Cs/2. The second integrator
is a plain passive one. A dynamic preamplifier with two PMOS input pairs sums v2 and v1 into a
StrongARM latch and an SR latch. Every switch gate is driven by its own 2x doubler from a
non-overlapping phase generator, and the bit and clock cross into the 1.2 V domain through level
shifters. The circuits are hand-written SPICE on sg13_lv MOS and cap_cmim in `circuit/`, one
block a file, with the reason for each size beside the device.

```
              refp  refn  vcm
               |     |     |
  inp ---->+--------------------+  v1p/v1n  +-------------+  v2p/v2n  +------------+
  inn ---->|    integrator1     |---------->| integrator2 |---------->|            |  q
           | 4 Cs stacked on C1 |-------------------------------------->| comparator |---+
           +--------------------+                  v1 (weight a)      +------------+   |
               ^ ph1b ph2b dac*b         ^ ph1b ph1eb ph2b                ^ clkc       |
               |                         |                                |            |
           +-----------------------------------+   ph1 ph1e ph2      +---------+  q qb valid
           |  7 doublers (one per gate, 2 vdd) |<--------------------|  phases |<---------+
           +-----------------------------------+   dacnp dacnn       +---------+
                       |  boosted gates fed back (ph1b ph2b dac*b)        ^
                       +--------------------------------------------------+ clk (256 kHz)

  q   --> level_shifter --> bit_logic --+
  clk --> level_shifter --> clk_logic --+--> decimator (sinc3 by 256) --> data[24:0], valid
```

The bitstream and the clock cross into the 1.2 V domain, where `rtl/decimator.sv`, a sinc3
filter by 256 on sg13g2_stdcell, gives 25-bit words at 1 kS/s. A real-number SystemVerilog
model of the loop (`model/`) takes its parameters from block simulations at each corner and is
held against the transistors.

## Results

The figures were made by `.ci/run` in a clean clone of commit 892db9b with an empty HOME and
nothing else running, on this machine (8 cores). Later commits change documents, comments and
the wide-line spacing check, and no circuit, layout, bench or configuration. The verdict was
SIGNOFF PASS for each of the three configurations: `signoff/bazel.toml` (40 of 40 specification
and own rows over the corners and mismatch samples, and both of its planted faults caught),
`signoff/integrator1.toml` and `signoff/comparator.toml`. The script's last lines print
`signoff/pending`, whose rows are the project's own open items.

Each figure is labelled by what it was made on:
- extracted integrator1 and comparator: the whole modulator in ngspice 45 with the IHP SG13G2
  models, integrator1 and the comparator extracted from their layouts (capacitance only), and
  integrator2, the phase generator, the seven doublers and the level shifters from their
  hand-written netlists with junction areas and estimated wire loads;
- extracted integrator1 or extracted comparator: a block bench with that block extracted and
  every other block from its hand-written netlist, as the label names them;
- schematic: a block bench on hand-written netlists alone;
- model: the real-number model in Icarus Verilog, with the parameters that block decks measure
  at the same corner;
- RTL and flow: the decimator in Icarus and through the kit's OpenROAD flow.

The table was printed from that run's `build/signoff/bazel/spec/values.csv` by

```
scripts/results_table.py build/signoff/bazel/spec/values.csv signoff/bazel.toml --first sndr \
  --source model=model modulator="extracted integrator1 and comparator" \
  comparator="extracted comparator" comparator_mismatch="extracted comparator" \
  comparator_weight="extracted comparator" comparator_noise="extracted comparator" \
  integrator="extracted integrator1, schematic integrator2" \
  gate_stress="extracted integrator1, schematic doublers" \
  doubler="schematic doublers, extracted integrator1 load" switch_leakage=schematic \
  level_shifter=schematic decimator=RTL decimator_flow=flow
```

Each cell is the worst figure at that corner (the worst of the 30 mismatch samples, or their
sigma), and the margin is the distance of the worst figure to its nearer limit. Rows marked
spec are the specification's, the others the project's own. Rows that run at one corner name
the reason in the configuration.

| row | from | made on | limit | tt | slow | fast | other | margin |
|---|---|---|---|---|---|---|---|---|
| sndr | spec | model | at least 56 dB | 71.87 | 70.21 | 71.36 |  | 14.21 dB |
| agreement | spec | extracted integrator1 and comparator | at most 0.01 | 0 | 0 | 0.003906 |  | 0.006094 |
| comparator_decision | spec | extracted comparator | at most 200 ns |  | 132.8 |  |  | 67.17 ns |
| comparator_mismatch_decision | spec | extracted comparator | at most 500 ns |  | 131 |  |  | 369 ns |
| comparator_mismatch_errors | spec | extracted comparator | at most 0 |  | 0 |  |  | 0 |
| comparator_offset_sigma | spec | extracted comparator | at most 10 mV |  | 2.82 |  |  | 7.18 mV |
| decimator_bench | spec | RTL | at most 0 | 0 |  |  |  | 0 |
| decimator_droop | spec | RTL | 2.6 to 2.8 dB | 2.736 |  |  |  | 0.064 dB |
| decimator_reset | spec | RTL | at most 0 | 0 |  |  |  | 0 |
| density | spec | extracted integrator1 and comparator | 0.605 to 0.645 | 0.625 | 0.625 | 0.625 |  | 0.02 |
| density_typical | spec | extracted integrator1 and comparator | 0.605 to 0.645 | 0.625 |  |  |  | 0.02 |
| doubler_boost | spec | schematic doublers, extracted integrator1 load | at least 1.7 |  | 1.788 |  |  | 0.08831 |
| doubler_peak | spec | schematic doublers, extracted integrator1 load | at most 1.32 V |  |  | 1.275 |  | 0.04489 V |
| doubler_startup | spec | schematic doublers, extracted integrator1 load | at most 8 cycles | 2 | 2 | 2 |  | 6 cycles |
| flow_hold_slack | spec | flow | at least 0 ns | 0.1215 |  |  |  | 0.1215 ns |
| flow_setup_slack | spec | flow | at least 0 ns | 1407 |  |  |  | 1407 ns |
| flow_violations | spec | flow | at most 0 | 0 |  |  |  | 0 |
| power | spec | extracted integrator1 and comparator | at most 1 uW | 0.2422 |  |  |  | 0.7578 uW |
| power_stretch | spec | extracted integrator1 and comparator | at most 0.5 uW | 0.2422 |  |  |  | 0.2578 uW |
| sndr_stretch | spec | model | at least 62 dB | 71.87 |  |  |  | 9.87 dB |
| switch_leakage | spec | schematic | at most 0.5 nA |  |  | 0.3165 |  | 0.1835 nA |
| common_mode_1 | own | extracted integrator1 and comparator | -30 to 30 mV | 21.44 | 19.62 | 23.45 |  | 6.551 mV |
| common_mode_2 | own | extracted integrator1 and comparator | -30 to 30 mV | 25.35 | 22.45 | 29.23 |  | 0.7714 mV |
| common_mode_split | own | extracted integrator1 and comparator | -15 to 15 mV | -3.914 | -2.833 | -5.78 |  | 9.22 mV |
| comparator_noise | own | extracted comparator | at most 1 mV | 0.3204 | 0.2963 | 0.3473 |  | 0.6527 mV |
| comparator_offset_budget | own | extracted comparator | at most 8 mV |  | 2.82 |  |  | 5.18 mV |
| comparator_weight | own | extracted comparator | 0.15 to 0.25 | 0.1758 | 0.1868 | 0.1562 |  | 0.00625 |
| comparator_weight_cm_down | own | extracted comparator | at most 0.34 | 0.2002 | 0.2551 | 0.166 |  | 0.08487 |
| comparator_weight_cm_up | own | extracted comparator | at least 0.12 | 0.1514 | 0.1306 | 0.1465 |  | 0.01062 |
| comparator_weight_full | own | extracted comparator | 0.12 to 0.34 | 0.1706 | 0.1953 | 0.1506 |  | 0.03055 |
| dac_overlap | own | schematic doublers, extracted integrator1 load | at most 0 ns | 0 | 0 | 0 |  | 0 ns |
| density_centre | own | extracted integrator1 and comparator | 0.617 to 0.633 | 0.625 | 0.625 | 0.625 |  | 0.008 |
| doubler_level | own | schematic doublers, extracted integrator1 load | at least 1.7 | 1.782 | 1.798 | 1.711 |  | 0.01093 |
| gate_stress | own | extracted integrator1, schematic doublers | at most 1.32 V |  |  | 1.308 |  | 0.0115 V |
| held_refp_gate | own | schematic | at least 1.7 | 1.875 | 1.917 | 1.767 |  | 0.06681 |
| level_shifter_delay | own | schematic | at most 100 ns | 5.284 | 7.747 | 3.794 |  | 92.25 ns |
| loop_zero | own | model | 0.45 to 0.78 | 0.6652 | 0.6885 | 0.6265 |  | 0.0915 |
| model_dead_zone | own | model | at most 0.4 % | 0.35 | 0.35 | 0.25 |  | 0.05 % |
| model_noise_margin | own | model | at least 56 dB | 69.5 | 69.35 | 69.19 |  | 13.19 dB |
| refp_plate_error | own | extracted integrator1, schematic integrator2 | at most 0.5 mV |  | 0.00275 |  |  | 0.4972 mV |
| ripple_agreement | own | extracted integrator1 and comparator | at most 10 % | 0.6 | 0.55 | 3.42 |  | 6.58 % |
| stack_middle_low | own | extracted integrator1, schematic doublers | at least 0 mV |  |  | 45.45 |  | 45.45 mV |

The model's SNDR is the lowest of eight noise seeds at each corner: 70.2 dB at slow, 14 dB above
the limit (mean of the eight 72.1 dB), and 69.2 dB at fast with three times the comparator noise
estimate. Only bins 0 and 1 are left out of the noise, where a periodic Hann window puts DC.
The model's DC offset is printed apart, 0.010% of full scale at tt and 0.66% at fast, where the
switch leakage bound (0.28 mV a cycle) sets it.

The modulator bench runs the transistors at +0.25 full scale, characterises the model at the
same corner and runs it on the same input, cycles and start. The transistors gave 160 ones in
256 at every corner, and the model 160 at tt and slow and 161 at fast, so the agreement reads 0,
0 and one count (0.0039). The density sits at 0.625 at every corner, now that the extracted
integrator1's input and reference stacking gains match within 1% (stack_gain_ratio 0.995, 0.991
and 1.001 at tt, slow and fast).

At tt the 0.242 uW splits into 0.184 uW from vdd, 0.037 uW from refp and 0.022 uW from the
1.2 V domain (both level shifters and their loads), and vcm takes back 0.9 nW.

Four margins are thin and are watched:
- common_mode_2 at fast reads 29.23 mV against 30 mV, in the whole modulator. It read
  29.12 mV in the CI run of commit 609564d, before the gains were matched.
- model_dead_zone reads 0.35% at tt and slow against 0.4%, one step of the DC sweep. At slow
  it reads 0.35% at weights from 0.180 to 0.202, 0.40% at 0.206 and 0.45% at 0.208, against
  the 0.197 measured.
  These steps come from the DC sweep of `scripts/model_bench.py`, run once outside CI on the
  slow parameters of the CI run of commit aa7ade5 with a and a_full scaled together.
- doubler_level at fast reads 1.711 against 1.7.
- comparator_weight at fast reads 0.156 against 0.15.

The decimator flow's worst hold slack, 0.12 ns at fast, is the removal check from the reset
synchroniser's output to an integrator flip-flop (the flow's final report), a path on one
clock edge. The bit's own hold check lies half a period away.

## Drawn blocks

| block | area | budget | DRC | LVS | extracted wiring | own rows on the block |
|---|---|---|---|---|---|---|
| integrator1 | 29,443 um2 | 30,000 um2 | clean | match (32 devices) | 826.8 fF | stack_gain_ratio 0.98 to 1.02: 0.995, 0.991, 1.001; loop_gain_ratio 0.98 to 1.02: 1.006, 1.002, 1.013 at tt, slow, fast |
| comparator | 1,559 um2 | 2,000 um2 | clean | match (44 devices) | 224.4 fF | comparator_decision 200 ns at most at slow: 132.8 ns |

The decimator is placed and routed by the flow: 22,597 um2 of standard cells on a
68,025 um2 die at 40% utilisation.

Areas, DRC, LVS and the rows are from the same CI run (`signoff run` of each block's own
configuration). DRC there is the kit's KLayout deck, which does not report the kit's wide-line
spacing rules of Metal1 to Metal5; `make wide-spacing` in the same run found none broken on
either block. integrator1 is an 8 by 8 array of 14.14 um cap_cmim units, their Metal5 lower
plates 0.61 um apart in a row (the 0.6 um of M5.f): C1 of both sides in a checkerboard, the
four Cs at the centre, and a ring of 28 dummies, with the switches in a column on each side and
Cr, 10.8 fF a side, beside its switches. The comparator has both input pairs in two rows of
twelve fingers with dummies at the ends, the lower row the upper with every twin exchanged, and
the latch with its twins mirrored about the same axis. The planted layout fault (a Cs plate
track moved next to C1) fails stack_gain_ratio at every corner (0.960 to 0.963), and the
comparator's planted schematic slip fails LVS.

![integrator1](doc/integrator1_layout.png) ![comparator](doc/comparator_layout.png)

## Timing

Phase 1 is clk high and phase 2 is clk low, each opened only once the other phase's boosted
gates are off. The comparator evaluates at the start of phase 1 and the DAC switches close on
valid with break-before-make. They open with ph1e at the falling clk edge, before ph1 falls and
before ph2 rises, because every boosted DAC gate is fed back to the phase generator. The bit q
settles during phase 1 and holds until the next decision, so the decimator takes it on the
falling clk edge that ends phase 1.

## Real-number model

`model/modulator.sv` is the loop in volts with the modulator's pins, so it can stand in for the
transistors in a SystemVerilog testbench. Compile it with `iverilog -g2012`.

| pin | type | description |
|---|---|---|
| inp, inn | input real | input voltages, common mode vdd/2 |
| refp, refn | input real | references, full scale = refp - refn |
| vdd | input real | supply, carried for pin compatibility (the loop scales with refp - refn) |
| clk | input | 256 kHz clock, phase 1 while high |
| bit | output | the decision, written as the escaped identifier `\bit ` since bit is a SystemVerilog keyword |

The model decides on the rising clk edge and shares charge on the falling edge, as the circuit
does. Its bit changes just after the rising edge, while the circuit's bit settles during phase 1,
so a testbench takes it on the falling edge, as the decimator does. The parameters are those
that the model bench prints at each corner (`signoff sim signoff/bazel.toml model --corner C`):

```systemverilog
modulator #(.p1(0.96225309051), .p2(0.94876946637), .a(0.1806640625), .a_full(0.17496744792),
            .gain_input(1.7288344002), .gain_reference(1.7375864994), .cs2_kick(0.01412383138),
            .offset(-2.44140625e-05), .noise(0.0003203730605996361),
            .ktc_noise(1.1952792054477657e-05), .leak(5.509707332723135e-06), .seed(3))
  adc (.inp(inp), .inn(inn), .refp(refp), .refn(refn), .vdd(vdd), .clk(clk), .\bit (bitstream));
```

These are the tt figures of the CI run named under Results, printed with every digit, and seed
3 is the lowest of the eight seeds there (71.87 dB). Noise enters as two seeded Gaussian
sequences: the comparator's at the summing input (an estimate from .noise, weighted by the
preamplifier's integration window) and the kT/C of integrator1's sampling and sharing (an
estimate from the extracted capacitors). The leak is the worst switch's off-current on one
side of C1 for a whole period, a bound.

## Decimator

`rtl/decimator.sv` is a sinc3 filter by 256 in the 1.2 V domain, clocked by clk_logic.

| port | direction | description |
|---|---|---|
| clk | input | 256 kHz, the level-shifted modulator clock |
| rst_n | input | asserted low asynchronously, released on the second rising clk edge after it rises |
| bit | input | the level-shifted bitstream, written `\bit ` in SystemVerilog |
| data[24:0] | output | the sinc3 sum of the ones, 0 to 2^24, 2^23 at zero input |
| valid | output | high for one clock with each new word, 1 kS/s, from the fourth word after reset |

The bit is taken on the falling clk edge, which ends phase 1; the integrators, the decimation
count and the combs run on the rising edge. The registers are 25 bits wide and wrap, which the
combs undo exactly because every word fits in 25 bits.

The decimator bench (`scripts/decimator_bench.py`) feeds bitstreams from the real-number model
(the -6 dBFS tone at 89.8 Hz and at 250 Hz, DC inputs from -0.5 to +0.5 full scale, and full
scale both ways, where the stream is all ones or all zeros) into the RTL in Icarus, and compares
every word with a direct 766-tap sum of the bits it was fed. A second run asserts rst_n in
mid-stream, between clock edges, counts unknown output bits after the release, and runs a
second decimator on the same stream with every bit before the release inverted, whose words
must equal the first one's. The droop is fitted from the words of the 250 Hz tone against the
DC gain. The planted logic fault (`tests/faults/decimator_comb.patch`, the third comb reading
the second one's delay) fails 921 of 949 words.

`scripts/decimator_flow.py` runs the kit's stock OpenROAD flow (`flow/decimator/`, `make finish
drc` in ORFS, without LVS) and times the platform's slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) sg13g2_stdcell corners together, with `set_timing_derate -early 0.95 -late 1.05`. The
bit's input delay runs from 3.9 ns after the rising edge (the phase gap at fast) to 546.5 ns
(the 38.7 ns gap at slow, the 500 ns decision limit and the 7.7 ns level shifter). It counts
routing DRC errors, antenna nets, slew, capacitance and fanout violations and the markers of
the kit's KLayout DRC deck. The 12 density and fill-coverage markers of that deck are printed
apart (`density_rules_waived`) and not counted, because they are whole-chip rules and the block
carries no fill. LVS, metal fill and the equivalence check are not run.

## Usage

| command | what it does |
|---|---|
| `make` | runs the modulator bench at the typical corner (0.6 V, 27 C) and prints density, power and the agreement with the model |
| `make test` | what CI runs: the Python tests, the layouts, the wide-line spacing check, then `signoff run` on each configuration in `signoff/` |
| `make layout` | builds the GDS of integrator1 and the comparator into `build/layout/` from `layout/` |
| `make wide-spacing` | the kit's wide-line spacing rules of Metal1 to Metal5 (M1.e, M1.f, Mn.e, Mn.f) on both drawn blocks, which the kit's KLayout deck does not report |
| `make plots` | regenerates the PNG plots in `doc/` from the last sign-off run and the layouts, installing numpy, matplotlib and klayout into `build/plot-venv` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (`doc/crossings.md`) |
| `make loop-sweep` | the loop-weight sweep of the real-number model (`doc/loop_weight.md`) |
| `make transfer` | the modulator bench at -0.15 full scale at tt, outside CI, for the datasheet's transfer plot (22.5 CPU minutes on commit 892db9b) |
| `signoff sim signoff/bazel.toml model --corner C` | the model's parameters, SNDR over eight noise seeds and DC sweep at one corner |
| `signoff sim signoff/bazel.toml modulator --corner C` | the whole modulator at +0.25 full scale and the model on the same input, cycles and start |

The project needs these tools on the machine:
- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means that every failing item is in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (sg13_lv MOS, cap_cmim, sg13g2_stdcell).
- KLayout with the kit's PCells, which runs the layout scripts, and Icarus Verilog for the model
  and the decimator.
- The kit's OpenROAD flow (OpenROAD-flow-scripts at `$FLOW_HOME`, with Yosys and OpenROAD) for
  the decimator.
- Python 3 with pytest, numpy and klayout, which `make test` installs from PyPI into `build/venv`.

`.ci/run` installs what it uses, runs `make test` and prints `signoff/pending`.

## Files

| path | contents |
|---|---|
| `circuit/` | the six leaf blocks and the top level `modulator` |
| `bench/` | ngspice testbenches, one per figure group |
| `scripts/density.py` | ones-density of the bitstream from the modulator bench's waveforms |
| `scripts/run_time.py` | CPU seconds and Newton iterations a cycle from the modulator bench's log |
| `scripts/window_noise.py` | comparator noise at the summing input from the .noise density and the integration window |
| `scripts/sndr.py`, `scripts/loop_sweep.py` | SNDR of a bitstream, and the loop-weight sweep on the model |
| `model/` | the real-number SystemVerilog model of the loop and its Icarus testbench |
| `scripts/characterise.py`, `scripts/model_bench.py` | the model's parameters from block decks at one corner, and the model bench (SNDR, SNDR at three times the noise, DC sweep) |
| `scripts/modulator_bench.py` | the modulator bench: the transistor run at +0.25 full scale, the model characterised at the corner and run on the same input, and the density, power, common-mode and agreement figures |
| `rtl/decimator.sv`, `bench/decimator/` | the sinc3 decimator and its self-checking Icarus testbench |
| `scripts/decimator_bench.py`, `scripts/droop.py` | run the decimator bench on the model's bitstreams, and fit the droop |
| `flow/decimator/`, `scripts/decimator_flow.py` | the decimator's OpenROAD flow configuration and constraints, and the script that runs it and reads its reports |
| `bench/sources.py` | writes the piecewise-linear sources of the integrator, integrator1, doubler and gate stress testbenches |
| `layout/` | klayout.db scripts that draw integrator1 and the comparator |
| `scripts/wide_spacing.py` | the kit's wide-line spacing rules of Metal1 to Metal5 on a GDS, with the values of the kit's rule table |
| `scripts/plot_model.py`, `scripts/plot_modulator.py`, `scripts/plot_layout.py` | make the PNG plots in `doc/` from the run folders of the model, modulator and doubler benches, of `make transfer` and from the GDS |
| `scripts/results_table.py` | prints the results table below from a sign-off run's `spec/values.csv` |
| `signoff/` | the configurations (`bazel.toml`, `integrator1.toml`, `comparator.toml`, and `crossings/` and `transfer/` outside CI), the locked limits (an unchanged copy) and the pending list |
| `tests/` | tests of the scripts and the bench sources, test cases and planted faults |
| `doc/` | the datasheet, the design review table, the loop-weight sweep, the crossings and one note per design failure met |

## Run times

The CI run named under Results took 28.5 minutes of wall time and 115.9 CPU minutes
(`/usr/bin/time` around `.ci/run`, nothing else running), against a budget of 150 CPU minutes,
which a 2-core machine needs to end within 120 minutes. The modulator and model figures below
are the CPU seconds that those benches print. The others are the time from each run folder's
first file to its last in the same run, one ngspice thread a run with up to eight runs side by
side, so they stand for CPU time with the machine loaded.

| bench | runs in CI | CPU a run | budget a run |
|---|---|---|---|
| modulator (characterisation, 264 transistor cycles, model) | tt, slow, fast | 21.1, 24.6 and 18.9 min (4.51, 5.31 and 4.02 s a transistor cycle) | 12 min, missed |
| model | tt, slow, fast, and again for the planted Cs2 fault | 111, 109 and 107 s | 3 min |
| doubler | tt, slow, fast, fast at 0 C, 30 samples at slow | 31 to 36 s a deck, 27 to 39 s a sample, 18.2 min in all | 1 min a deck and 30 s a mismatch sample, missed by 23 samples |
| comparator_mismatch | 30 samples at slow | 11 to 21 s, 6.9 min in all | 30 s a sample |
| decimator_flow | once | 5.5 min | 10 min |
| comparator_weight | tt, slow, fast | 28 to 37 s | 1 min |
| switch_leakage | tt, slow, fast | 28 to 30 s | 1 min |
| comparator_noise | tt, slow, fast | 13 to 15 s | 1 min |
| comparator | slow | 28 s | 1 min |
| gate_stress | fast at 0 C | 72 s | 1 min, missed |
| integrator | slow | 28 s | 1 min |
| level_shifter | 6 (3 corners, 2 logic supplies) | 9 to 11 s | 1 min |
| decimator | once, and once for the planted comb fault | 7 s | 1 min |
| wide-spacing | once, both drawn blocks | under 1 s | |
| signoff/integrator1.toml | DRC, LVS, extraction, 3 bench runs, planted fault | about 45 s (signoff's own times) | 4 min for DRC, LVS and extraction |
| signoff/comparator.toml | DRC, LVS, extraction, 1 bench run, planted fault | about 34 s (signoff's own times) | 4 min for DRC, LVS and extraction |

The budgets are those of the Bazel architecture (section Benches and rows), in CPU on one thread
for a bench at one corner. `.ci/run` on a clean clone of commit 3fc7bca, which after 892db9b
changes only the wide-line spacing check and its tests, comments, the text of signoff/pending
and documents, gave the same results table, integrator1 rows and verdicts in 31.7 minutes and
128.5 CPU minutes, the modulator taking 23.8, 27.6 and 21.4 CPU minutes at tt, slow and fast.

The three modulator runs take 65 of the 116 CPU minutes, and the doubler's 30 mismatch samples
another 16. The modulator bench is 1.9 to 2.5 times the aim of 10 CPU minutes a corner. Its
tolerances (KLU, trtol 15 and a 1 TOhm node shunt) were chosen so that no run stops on a NaN in
the kit's PSP model, not for speed. The whole run took 28.5 minutes on 8 cores, within the aim
of 30, and can end no sooner than the slowest modulator run. The same benches took about twice
as long in the CI run of commit ab7b11e (229.7 CPU minutes, the modulator 40.6, 46.3 and 37.6
minutes), also with nothing else running on 8 cores, and the pending rows quote that run. The
attempts are in the notes Modulator bench run time and solver failures and Transistor runs
stopped on refp. Both the bench and the CI budget are listed in `signoff/pending`
(`modulator_run_time`, `ci_cpu_budget`).

## Open items

Every row not met and every part of the specification not built yet is listed in
`signoff/pending` with its reason. Every row of the specification runs and is met. The modulator
bench is over its CPU budget in both CI runs named above, the whole CI was over its budget in
the run of commit ab7b11e and under it in the run of commit 892db9b, and no planted fault
reaches comparator_mismatch_errors. Outside CI, `make crossings` on commit bc08718, before
integrator1's column pitch and Cr changed in 892db9b, met every row at the crossings of the
specification's ranges (the note Crossings of the specification's ranges).
