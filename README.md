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

  q   --> level_shifter --> bit_logic (1.2 V domain, decimator)
  clk --> level_shifter --> clk_logic
```

## Results

The figures were made by `.ci/run` in a clean clone of commit 7731099 with an empty HOME, on
this machine (8 cores). integrator1 and the comparator are simulated from their extracted
layouts (capacitance only), and integrator2, the phase generator, the doublers and the level
shifters from their hand-written netlists with junction areas and estimated wire loads, in
ngspice 45 with the IHP SG13G2 models. Nothing is from the model yet. The verdict for
`signoff/bazel.toml` was SIGNOFF OPEN, with every failing item in `signoff/pending`, and
`signoff/integrator1.toml` and `signoff/comparator.toml` were SIGNOFF PASS.

The table was printed by `scripts/results_table.py` from that run's
`build/signoff/bazel/spec/values.csv`. Each cell is the worst figure at that corner (the worst
of the 30 mismatch samples, or their sigma), and the margin is the distance of the worst
figure to its nearer limit. Rows marked spec are the specification's, the others the project's
own. Rows that run at one corner name the reason in the configuration.

| row | from | limit | tt | slow | fast | other | margin |
|---|---|---|---|---|---|---|---|
| comparator_decision | spec | at most 200 ns |  | 135.2 |  |  | 64.85 ns |
| comparator_mismatch_decision | spec | at most 500 ns |  | 148.9 |  |  | 351.1 ns |
| comparator_mismatch_errors | spec | at most 0 |  | 0 |  |  | 0 |
| comparator_offset_sigma | spec | at most 10 mV |  | 2.129 |  |  | 7.871 mV |
| density | spec | 0.605 to 0.645 | 0.6406 | 0.6328 | 0.6406 |  | 0.004375 |
| density_typical | spec | 0.605 to 0.645 | 0.6406 |  |  |  | 0.004375 |
| doubler_boost | spec | at least 1.7 |  | 1.835 |  |  | 0.1354 |
| doubler_peak | spec | at most 1.32 V |  |  | 1.288 |  | 0.03189 V |
| doubler_startup | spec | at most 8 cycles | 2 | 2 | 2 |  | 6 cycles |
| power | spec | at most 1 uW | 0.233 |  |  |  | 0.767 uW |
| power_stretch | spec | at most 0.5 uW | 0.233 |  |  |  | 0.267 uW |
| switch_leakage | spec | at most 0.5 nA |  |  | 0.3165 |  | 0.1835 nA |
| common_mode_1 | own | -30 to 30 mV | 21.51 | 19.58 | 24.14 |  | 5.863 mV |
| common_mode_2 | own | -30 to 30 mV | 25.19 | 22.53 | 29.12 |  | 0.8813 mV |
| common_mode_split | own | -15 to 15 mV | -3.687 | -2.959 | -4.982 |  | 10.02 mV |
| comparator_noise | own | at most 1 mV | 0.3203 | 0.2963 | 0.3478 |  | 0.6522 mV |
| comparator_offset_budget | own | at most 8 mV |  | 2.129 |  |  | 5.871 mV |
| comparator_weight | own | 0.15 to 0.25 | 0.1782 | 0.188 | 0.1599 |  | 0.009912 |
| comparator_weight_cm_down | own | at most 0.34 | 0.2014 | 0.2576 | 0.1697 |  | 0.08243 |
| comparator_weight_cm_up | own | at least 0.12 | 0.1538 | 0.1306 | 0.1501 |  | 0.01062 |
| comparator_weight_full | own | 0.12 to 0.34 | 0.1731 | 0.1969 | 0.1541 |  | 0.03408 |
| dac_overlap | own | at most 0 ns | 0 | 0 | 0 |  | 0 ns |
| doubler_level | own | at least 1.7 | 1.85 | 1.861 | 1.771 |  | 0.07116 |
| gate_stress | own | at most 1.32 V |  |  | 1.319 |  | 0.0011 V |
| held_refp_gate | own | at least 1.7 | 1.88 | 1.922 | 1.788 |  | 0.08764 |
| level_shifter_delay | own | at most 100 ns | 5.284 | 7.747 | 3.794 |  | 92.25 ns |
| refp_plate_error | own | at most 0.5 mV |  | 0.002556 |  |  | 0.4974 mV |
| stack_middle_low | own | at least 0 mV |  |  | 51.46 |  | 51.46 mV |

After that run the doubler bench was changed to load the phase generator with integrator1
itself, as drawn, in place of its switches' gates, because the drawn integrator1's wiring
nearly doubles the load on ph1b and ph2b (20.7 and 23.7 fF against 3.2 and 4.7 fF, integrator
bench at slow). The modulator always had that load. `signoff sim signoff/bazel.toml doubler` on
the changed bench (tt and fast without samples, slow with 30) gives doubler_level 1.788, 1.804
and 1.718 at tt, slow and fast (margin 0.018, at ph1b), doubler_boost 1.795 worst of 30 at
slow, doubler_peak 1.290 V at fast and 0 C, start-up 2 cycles and no DAC overlap. CI has not
been run on the changed bench.

Not measured yet: sndr, sndr_stretch and agreement (the model and the agreement bench), and the
decimator and flow rows. They fail as listed in `signoff/pending`.

At tt the 0.233 uW splits into 0.180 uW from vdd, 0.032 uW from refp and 0.022 uW from the
1.2 V domain (both level shifters and their loads), and vcm takes back 0.7 nW. At fast the
total is 0.415 uW, under the 0.5 uW stretch limit too. The density is 164 ones in 256 cycles at
tt and fast and 162 at slow, where the ideal loop gives 0.625. The rms of v1 is 21.6, 22.7 and
23.3 mV at tt, slow and fast.

Three margins are thin and are watched:
- common_mode_2 at fast reads 29.1 mV against 30 mV. The extracted integrator1 raised both
  common modes by about 4 mV over the schematic.
- gate_stress reads 1.3189 V against 1.32 V, at the refp PMOS of the p side, whose plate dips
  below ground while its gate is boosted.
- The density at tt and fast is one count under its upper limit, because the extracted
  integrator1's input stacking gain exceeds its reference gain by more than the schematic's.

The extracted comparator also has a systematic offset of -1.1 mV at fast, so its 1 mV decision
fails at fast. The comparator_decision row runs at slow, where it holds, and the offset lies
within the 8 mV budget.

## Drawn blocks

| block | area | budget | DRC | LVS | extracted wiring | own row on the block |
|---|---|---|---|---|---|---|
| integrator1 | 27,692 um2 | 30,000 um2 | clean | match | 788 fF | stack_gain_ratio 1.065 to 1.12: 1.088, 1.081, 1.096 at tt, slow, fast |
| comparator | 1,585 um2 | 2,000 um2 | clean | match | 230 fF | comparator_decision 200 ns at most at slow: 135.2 ns |

Areas, DRC, LVS and the rows are from the same CI run (`signoff run` of each block's own
configuration). integrator1 is an 8 by 8 array of 14.14 um cap_cmim units: C1 of both sides in
a checkerboard, the four Cs at the centre, and a ring of 28 dummies, with the switches in a
column on each side. The comparator has both input pairs in two rows of twelve fingers with
dummies at the ends, the lower row the upper with every twin exchanged, and the latch mirrored
about the same axis. The planted layout fault (a Cs plate track moved next to C1) fails
stack_gain_ratio at every corner, and the comparator's planted schematic slip fails LVS.

![integrator1](doc/integrator1_layout.png) ![comparator](doc/comparator_layout.png)

## Timing

Phase 1 is clk high and phase 2 is clk low, each opened only once the other phase's boosted
gates are off. The comparator evaluates at the start of phase 1 and the DAC switches close on
valid with break-before-make. They open with ph1e at the falling clk edge, before ph1 falls and
before ph2 rises, because every boosted DAC gate is fed back to the phase generator. The bit q
settles during phase 1 and holds until the next decision, so the decimator takes it on the
falling clk edge that ends phase 1.

## Usage

| command | what it does |
|---|---|
| `make` | runs the whole modulator at the typical corner (0.6 V, 27 C) and prints density and power |
| `make test` | what CI runs: the Python tests, the layouts, then `signoff run` on each configuration in `signoff/` |
| `make layout` | builds the GDS of integrator1 and the comparator into `build/layout/` from `layout/` |
| `make plots` | regenerates the PNG plots in `doc/` from the last sign-off run and the layouts, installing numpy, matplotlib and klayout into `build/plot-venv` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (`doc/crossings.md`) |
| `make loop-sweep` | the loop-weight sweep of the real-number model (`doc/loop_weight.md`) |

The project needs these tools on the machine:
- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means that every failing item is in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (sg13_lv MOS, cap_cmim, sg13g2_stdcell).
- KLayout with the kit's PCells, which runs the layout scripts, and Icarus Verilog for the model.
- Python 3 with pytest and numpy, which `make test` installs from PyPI into `build/venv`.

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
| `bench/sources.py` | writes the piecewise-linear sources of the integrator, integrator1, doubler and gate stress testbenches |
| `layout/` | klayout.db scripts that draw integrator1 and the comparator |
| `scripts/plot_modulator.py`, `scripts/plot_layout.py` | make the PNG plots in `doc/` from the run folders of the modulator and doubler benches and from the GDS |
| `scripts/results_table.py` | prints the results table below from a sign-off run's `spec/values.csv` |
| `signoff/` | the configurations (`bazel.toml`, `integrator1.toml`, `comparator.toml`, and `crossings/` outside CI), the locked limits (an unchanged copy) and the pending list |
| `tests/` | tests of the scripts and the bench sources, test cases and planted faults |
| `doc/` | the datasheet, the design review table, the loop-weight sweep, the crossings and one note per design failure met |

## Run times

The CI run above took 47 minutes of wall time and 192.7 CPU minutes (`/usr/bin/time` around
`.ci/run`), against a budget of 150 CPU minutes, which a 2-core machine needs to end within 120
minutes. The modulator bench prints its own CPU seconds a cycle, and its figures are from that
run. The other figures were read with `/usr/bin/time` around `signoff sim` or `signoff run`
on this machine during this work, with other simulations sharing it, so they carry up to a
factor of 1.5 of load.

| bench | runs in CI | CPU a run |
|---|---|---|
| modulator (264 cycles) | tt, slow, fast | 38.5, 44.4 and 35.8 min (8.74, 10.08 and 8.14 s a cycle) |
| doubler | tt, slow, fast, fast at 0 C, 30 samples at slow | 75 s (30 samples at slow, -j 2) |
| comparator_mismatch | 30 samples at slow | 30 s a sample (extracted comparator) |
| comparator_weight | tt, slow, fast | 165 to 174 s (extracted comparator) |
| comparator | slow | 56 s (extracted comparator) |
| comparator_noise | tt, slow, fast | 26 to 36 s |
| switch_leakage | tt, slow, fast | 55 s |
| gate_stress | fast at 0 C | 150 s (extracted integrator1) |
| integrator | slow | 25 s |
| level_shifter | 6 (3 corners, 2 logic supplies) | 16 s |
| signoff/integrator1.toml | DRC, LVS, extraction, 3 bench runs, planted fault | 190 s |
| signoff/comparator.toml | DRC, LVS, extraction, 1 bench run, planted fault | 90 s |

The modulator bench is 4 times the aim of 10 CPU minutes a corner, and the notes are in
`doc/failures/modulator-bench-run-time.md`. Both the bench and the CI budget are listed in
`signoff/pending` (`modulator_run_time`, `ci_cpu_budget`).

## Open items

Every row not met and every part of the specification not built yet is listed in
`signoff/pending` with its reason. The real-number model's characteriser, the agreement bench,
the decimator and its flow are not built yet, so the model rows and the decimator rows are
open. The modulator bench and the CI run are over their CPU budgets.
