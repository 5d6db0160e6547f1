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

RESULTS_TABLE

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
| `signoff/` | the configuration, the locked limits (an unchanged copy) and the pending list |
| `tests/` | tests of the density script, test cases and planted faults |
| `doc/` | the design review table and one note per design failure met |

## Run times

RUN_TIMES

## Open items

Every row not met and every part of the specification not built yet is listed in
`signoff/pending` with its reason. The real-number model, the agreement bench, the decimator and
its flow, and the drawn integrator1 and comparator are not built yet, so the model rows, the
decimator rows and the extracted rows are open.
