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

Every figure is from the schematic: hand-written netlists with junction areas and estimated
wire loads, in ngspice 45 with the IHP SG13G2 models. No block is drawn and no model exists yet,
so no figure is from an extracted layout or from the model. The figures were made by
`.ci/run` (which runs `signoff run signoff/bazel.toml` through `make test`) in a clean clone of
commit e194a10 with an empty HOME. Its verdict was SIGNOFF OPEN, with every failing item in
`signoff/pending`, and its report is `build/signoff/bazel/report.json`.

| row | limit | figure | where |
|---|---|---|---|
| density_typical | 0.605 to 0.645 | 0.633 | tt |
| density (extracted integrator1 wanted) | 0.605 to 0.645 | 0.633 at tt, slow and fast | schematic only |
| power | 1.0 uW at most | 0.174 uW | tt |
| power_stretch | 0.5 uW at most | 0.174 uW | tt |
| comparator_decision (extracted comparator wanted) | 200 ns at most | 61.5 ns | slow, schematic only |
| comparator_mismatch_decision | 500 ns at most | 61.5 ns, worst of 30 | slow |
| comparator_mismatch_errors | 0 | 0 in 30 samples | slow |
| comparator_offset_sigma | 10 mV at most | 2.9 mV | slow, 30 samples |
| doubler_boost | 1.7 at least | 1.845, worst of 30 | slow |
| doubler_peak | 1.32 V at most | 1.289 V | fast, 0 C |
| doubler_startup | 8 cycles at most | 2 cycles | tt, slow, fast |
| switch_leakage | 0.5 nA at most | 0.316 nA (input switch) | fast |
| sndr, sndr_stretch | 56 dB, 62 dB at least | not built | model |
| agreement | 0.01 at most | not built | model against transistors |
| decimator and flow rows | see the limits file | not built | |

The project's own rows:

| row | limit | figure | where |
|---|---|---|---|
| common_mode_1 | vcm +- 30 mV | +15.9 to +18.1 mV | tt, slow, fast |
| common_mode_2 | vcm +- 30 mV | +18.7 to +23.9 mV | tt, slow, fast |
| doubler_level | 1.7 at least | 1.769 (fast) | tt, slow, fast |
| level_shifter_delay | 100 ns at most | 7.7 ns (slow, 1.08 V) | every corner at vdd_logic 1.08 and 1.32 V |
| refp_plate_error | 0.5 mV at most | 0.012 mV | slow |
| dac_overlap | 0 ns | 0 ns | tt, slow, fast |

At tt the 0.174 uW splits into 0.143 uW from vdd and 0.031 uW from refp, and vcm takes back
0.8 nW. The 1.2 V domain draws another 0.023 uW (both level shifters and their loads), which is
reported apart as power_logic_uw. The density is 162 ones in 256 cycles at all three corners,
where the ideal loop gives 0.625. The integrator bench at tt gives the first integrator's stacking
gain as 1.77 for the reference and 1.89 for the input. By the loop equations this difference
moves the density up by about 0.007.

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
| `make test` | what CI runs: the Python tests, then `signoff run` on each configuration in `signoff/` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (`doc/crossings.md`) |
| `make loop-sweep` | the loop-weight sweep of the real-number model (`doc/loop_weight.md`) |

The project needs these tools on the machine:
- `signoff`, the sign-off command. Its last line is the verdict, and only `SIGNOFF PASS` is
  signed off. `SIGNOFF OPEN` means that every failing item is in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT` (sg13_lv MOS, cap_cmim, sg13g2_stdcell).
- Python 3 with pytest, which `make test` installs from PyPI into `build/venv`.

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
| `bench/sources.py` | writes the piecewise-linear sources of the integrator and doubler testbenches |
| `scripts/plot_modulator.py` | makes the PNG plots in `doc/` from the run folders of the modulator and doubler benches |
| `signoff/` | the configuration, the locked limits (an unchanged copy) and the pending list |
| `tests/` | tests of the density script and the bench sources, test cases and planted faults |
| `doc/` | the design review table and one note per design failure met |

## Run times

CPU time on one thread, a bench at one corner, measured on this machine. The modulator bench
prints its own CPU seconds a cycle (`cpu_s_per_cycle`) and Newton iterations a cycle. Its tt
figure is from `signoff sim signoff/bazel.toml modulator --corner tt -j 1` on the deck of this
commit. The other figures were read with `/usr/bin/time` around `signoff sim` of the same benches
during earlier work, and the modulator's slow and fast figures are from trials of the same
settings on the first cut (a = 1).

| bench | runs in CI | CPU a run |
|---|---|---|
| modulator (264 cycles) | tt, slow, fast | 30.0 min at tt (6.81 s a cycle); 36 min at slow and 30 min at fast on the first cut |
| doubler | tt, slow, fast, fast at 0 C, 30 samples at slow | 48 s |
| comparator | slow | 23 s |
| comparator_mismatch | 30 samples at slow | 8.5 s |
| integrator | slow | 25 s |
| level_shifter | 6 (3 corners, 2 logic supplies) | 16 s |
| switch_leakage | fast | 3 s |
| planted fault comparator_input_offset | 30 samples at slow | 8.3 s |

The modulator bench is 3 times the aim of 10 CPU minutes a corner, and its notes are in
`doc/failures/modulator-bench-run-time.md`. It is listed as `modulator_run_time` in
`signoff/pending`. The CI run of commit e194a10, with the 320-cycle bench, took 39.5 minutes of
wall time and 141 CPU minutes on this machine's 8 cores.

## Open items

Every row not met and every part of the specification not built yet is listed in
`signoff/pending` with its reason. The real-number model, the agreement bench, the decimator and
its flow, and the drawn integrator1 and comparator are not built yet, so the model rows, the
decimator rows and the extracted rows are open.
