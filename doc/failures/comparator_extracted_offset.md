# Extracted comparator missed the 1 mV decision

## What failed
The first drawn comparator passed DRC and LVS, but on its extracted netlist the comparator bench
at slow read the sentinel of 10 us: q stayed low for both the +1 mV and the -1 mV decision. The
mismatch bench's offset search without mismatch found a systematic offset of 2.4 mV, and the
+50 mV decision took 169 ns, where the schematic takes 58 ns.

## Cause
The first layout had one input row of 26 fingers, 38 um long, above a PMOS row and an NMOS row,
with the nets routed on Metal3 tracks in channels between the rows and joined across channels by
Metal4 columns. The router packed tracks and columns by position alone, so twin nets had
different neighbours:
- ap and an ran side by side over the input row (11.0 fF between them), with tail2 beside ap and
  tail1 beside an. Every input finger had its drain on the same side, so ap strips stood next to
  tail1 strips where an strips stood next to tail2.
- The column of clkb, which falls at the start of each decision, sat one slot from the column of
  xs (2.6 fF), while xr had none beside it.
- tail2 had five fingers, so its end strips were a source on one side and a drain on the other,
  and only resetb ran next to the drain.
- set and reset ran across the block, because qb's NOR and the vs gate sat on reset's side.

Each output of the dynamic preamplifier integrates its current on its own capacitance, and a
moving neighbour kicks it at the clock edge, so these differences are offset. The long wires also
made the block about three times slower than the schematic, which had 6 fF of estimated loads in
all.

## Fix
- The input fingers are split into two rows of twelve with dummies at the ends. The lower row
  holds the upper row's fingers with every twin exchanged, so all four devices share one centroid
  and the p side is the mirror image of the n side.
- Both tails are drawn in fingers of 0.4 um with a source strip at each end.
- The two input rows' channels hold the same fixed track order with ap and an exchanged, each
  output with an empty track on either side. In the latch rows, twins share one track where they
  stay on their own side of the axis and take two tracks between two supply tracks where they
  cross it.
- The columns of the twins are fixed mirror images about the axis, with free slots between them,
  and clk and clkb have a column on each side.
- The gates that set drives sit on set's side of the axis, and those of reset on the other.
- Packed nets take every other track.

The extraction then gave these loads, 230 fF of wiring in all:

| nets | extracted |
|---|---|
| ap, an | 15.9 fF, 15.9 fF |
| setb, resetb | 14.6 fF, 14.6 fF |
| xs, xr | 5.4 fF, 5.4 fF |
| set, reset | 13.4 fF, 12.5 fF |

The comparator bench then decided in 135 ns at slow and 23 ns at tt on the extracted netlist, but
the offset search without mismatch read -0.125 mV at slow, -0.375 mV at tt and -1.125 mV at fast,
against +0.125 mV for the schematic at fast. At fast and at fast_wcs (ff, 0.65 V, 70 C) a 1 mV
input was decided the wrong way, and the bench printed its sentinel.

## Remaining offset at fast
We first suspected the coupling of set and reset to the clocks, which differed most (0.60 fF and
0.34 fF to clk). To find the differences that matter, the offset search was run at fast on copies
of the extracted netlist in which the coupling capacitors of one twin pair were replaced by the
mean of each capacitor and its twin's image. The search ran over +-4 mV in ten steps, so the
figures below resolve 8 uV.

| netlist copy | offset at fast |
|---|---|
| as extracted | -1.07 mV |
| no coupling capacitors | 0.00 mV |
| every twin pair averaged | -0.03 mV |
| ap, an averaged | -1.14 mV |
| set, reset to clk and clkb averaged | -1.09 mV |
| q, qb averaged | -1.34 mV |
| setb, resetb averaged | 0.00 mV |
| setb, resetb to clkb averaged | -0.37 mV |
| setb to set and resetb to reset averaged | -0.63 mV |
| both of the last two | +0.09 mV |

The whole offset sat on the latch outputs. setb had 0.51 fF to clkb where resetb had 0.40 fF, and
resetb had 0.17 fF to reset where setb had 0.04 fF to set. The clock coupling of set and reset
does not move the offset, since the detectors only follow the latch.

Both differences came from the gate channels, where each gate stub runs beside its neighbours'
stubs:
- In the PMOS row, xmdsp's setb gate had xmtail1's clkb gate beside it, and xmdrp's resetb gate
  had xmckp's clk gate. In the NMOS row, xmdsn's setb gate had xmckn's clk gate, and xmdrn's
  resetb gate had xmqn1's reset gate. The unpaired clock devices came first among each row's
  outer devices, and the outer devices on the right were not mirrored.
- setb and resetb hold two tracks in each gate channel, and the stubs to the farther track are
  one pitch longer. That is resetb in the PMOS channel, beside clk stubs, and setb in the NMOS
  channel, beside clkb stubs. With the devices reordered alone, this left 0.04 fF more from setb
  to clkb and 0.04 fF more from resetb to clk, and -0.55 mV at fast.

## Second fix
- The SR latch and the valid gates are drawn as mirrored pairs outside the detectors (xmqbp1 with
  xmqp1, xmqbn1 with xmqn1 and so on), and xmtail1, xmckp and xmckn stand at the row ends. Every
  detector gate now has its twin's neighbour beside it.
- The gate stubs of setb and resetb both run to the farther of the two tracks, so the twins' stubs
  are mirror images and differ only in the track that holds their via.

The devices, their sizes and the netlist are unchanged. The block is 30.55 um by 51.04 um
(1559 um2), against 30.55 um by 51.88 um (1585 um2) before, because the gate channels need fewer
packed tracks. DRC is clean and LVS matches.

| nets | total | to clk | to clkb | to set, reset |
|---|---|---|---|---|
| an, ap before | 15.86, 15.85 fF | 0.03, 0.03 fF | 0.10, 0.10 fF | |
| an, ap after | 15.78, 15.78 fF | 0.03, 0.03 fF | 0.10, 0.10 fF | |
| setb, resetb before | 14.57, 14.56 fF | 0.39, 0.39 fF | 0.51, 0.40 fF | 0.04, 0.17 fF |
| setb, resetb after | 14.59, 14.57 fF | 0.29, 0.28 fF | 0.43, 0.43 fF | 0.30, 0.30 fF |
| xs, xr before | 5.43, 5.43 fF | 0.04, 0.04 fF | 0.05, 0.05 fF | |
| xs, xr after | 5.34, 5.33 fF | 0.04, 0.04 fF | 0.05, 0.05 fF | |
| set, reset before | 13.35, 12.49 fF | 0.60, 0.33 fF | 0.65, 0.42 fF | |
| set, reset after | 12.89, 12.23 fF | 0.43, 0.22 fF | 0.59, 0.39 fF | |
| qb, q before | 22.39, 17.77 fF | 0.20, 0.47 fF | 0.50, 0.84 fF | |
| qb, q after | 16.31, 16.43 fF | 0.98, 0.53 fF | 1.14, 0.57 fF | |

Every coupling of setb and resetb now matches its twin's image within 0.01 fF. set, reset, q and
qb still differ, but averaging all of their couplings in the extracted netlist moves the offset at
fast by 0.07 mV only.

## Results
All figures are on the extracted comparator. The offset search resolves 0.25 mV, so +0.125 mV
is the closest it reads to zero. The finer search above reads +0.06 mV at fast, +0.02 mV at tt
and 0.00 mV at slow after the fix, against -1.07 mV, -0.41 mV and -0.13 mV before.

| figure | corner | before | after |
|---|---|---|---|
| offset without mismatch | tt | -0.375 mV | +0.125 mV |
| offset without mismatch | slow | -0.125 mV | +0.125 mV |
| offset without mismatch | fast | -1.125 mV | +0.125 mV |
| offset without mismatch | fast_wcs | -1.125 mV | +0.125 mV |
| 1 mV decision, up and down | tt | 22.8 ns, 21.0 ns | 23.2 ns, 19.3 ns |
| 1 mV decision, up and down | slow | 135.2 ns, 105.3 ns | 132.8 ns, 104.3 ns |
| 1 mV decision, up and down | fast | none | 8.6 ns, 7.1 ns |
| 1 mV decision, up and down | fast_wcs | none | 8.7 ns, 7.2 ns |
| comparator_weight offset | tt, slow, fast | +0.32, +0.12, +0.98 mV | -0.02, 0.00, -0.07 mV |
| weight | tt, slow, fast | 0.178, 0.188, 0.160 | 0.176, 0.187, 0.156 |
| weight_full | tt, slow, fast | 0.173, 0.197, 0.154 | 0.171, 0.195, 0.151 |
| weight_cm_up | tt, slow, fast | 0.154, 0.131, 0.150 | 0.151, 0.131, 0.146 |
| weight_cm_down | tt, slow, fast | 0.201, 0.258, 0.170 | 0.200, 0.255, 0.166 |
| noise | tt, slow, fast | 0.320, 0.296, 0.348 mV | 0.320, 0.296, 0.347 mV |
| offset sigma, 30 samples | slow | | 2.82 mV, no wrong decision |

The figures come from these commands, after `make layout`:

    signoff run signoff/comparator.toml -j 2
    signoff sim signoff/bazel.toml comparator --corner tt,slow,fast -j 2
    signoff sim signoff/crossings/crossings.toml comparator --corner fast_wcs -j 1
    signoff sim signoff/bazel.toml comparator_mismatch --corner tt,slow,fast --samples 0 -j 2
    signoff sim signoff/crossings/crossings.toml comparator_mismatch --corner fast_wcs --samples 0 -j 1
    signoff sim signoff/bazel.toml comparator_weight --corner tt,slow,fast -j 2
    signoff sim signoff/bazel.toml comparator_noise --corner tt,slow,fast -j 2
    signoff sim signoff/bazel.toml comparator_mismatch --corner slow --samples 30 -j 2

## Withdrawn and restored
The second fix was taken out in commit 609564d, because CI runs of the whole modulator had
stopped with "timestep too small" on refp. The stops were a solver fault. A Newton iterate far
out of range made the kit's PSP model take the square root of a small negative number in its
junction recombination term, every later iterate was NaN, and refp was only the first free node
that ngspice named. Every transient deck now runs with `.option klu`, which runs such decks
through (commit b1a6580), so the second fix is back unchanged (commit 3a94b60). The whole
modulator bench was not run with it in this work.

The figures below are from the restored layout on commit 3a94b60, with KLU and the benches' 2 pF
of pad capacitance. The offset is comparator_weight's offset_mv, from its trip search in cells
of 0.05 mV. The 1 mV decision is the comparator bench's, up and down.

| corner | offset | 1 mV decision, up and down | weight | weight_full | weight_cm_up | weight_cm_down | noise |
|---|---|---|---|---|---|---|---|
| tt | -0.02 mV | 23.2 ns, 19.3 ns | 0.1758 | 0.1706 | 0.1514 | 0.2002 | 0.320 mV |
| slow | 0.00 mV | 132.8 ns, 104.3 ns | 0.1868 | 0.1953 | 0.1306 | 0.2551 | 0.296 mV |
| fast | -0.07 mV | 8.6 ns, 7.1 ns | 0.1563 | 0.1506 | 0.1465 | 0.1660 | 0.347 mV |
| fast_wcs | -0.07 mV | 8.7 ns, 7.2 ns | 0.1563 | 0.1500 | 0.1465 | 0.1648 | |
| fast_hot_low | -0.05 mV | 14.4 ns, 11.8 ns | 0.1672 | 0.1601 | 0.1502 | 0.1807 | |
| slow_bcs | -0.02 mV | 132.1 ns, 104.1 ns | 0.1880 | 0.1961 | 0.1306 | 0.2576 | |

- DRC is clean and LVS matches (44 devices, 10 ports). The block is 1559 um2 with 224.4 fF of
  extracted wiring, against 1585 um2 and 229.6 fF for the first fix.
- The planted schematic slip is still caught by LVS.
- 30 mismatch samples at slow give an offset sigma of 2.82 mV (-4.1 to +5.6 mV), no wrong
  decision and a slowest 50 mV decision of 131.0 ns. Every sample ran to its end. Samples 14 and
  20 warned of a singular matrix at one operating point of the offset search and converged by
  gmin stepping.
- The weight at fast and fast_wcs, 0.156 against the 0.15 limit, is 0.004 lower than with the
  first fix and is now the row's thinnest margin.

The sigma is higher than the 2.13 mV that the CI run of commit 609564d gave with the first fix,
but that difference is within the spread of the draws. Magic numbers the extracted devices in
another order once the layout changes, so one seed does not give a device the same draw in both
layouts. Further sets of 30 samples at slow (`--seed 1` and `--seed 2`) read:

| layout | default seed | seed 1 | seed 2 |
|---|---|---|---|
| first fix | 2.13 mV (CI) | 3.22 mV | 2.25 mV |
| second fix | 2.82 mV | | 2.87 mV |

No set had a wrong decision, and the slowest 50 mV decision of all was 166.8 ns (second fix,
seed 2).

The figures come from these commands, after `make layout`:

    signoff run signoff/comparator.toml -j 2 --out build/cmp
    signoff sim signoff/bazel.toml comparator comparator_weight comparator_noise --corner tt,slow,fast --samples 0 -j 2 --out build/cmp-corners
    signoff sim signoff/bazel.toml comparator_mismatch --corner slow --samples 30 -j 2 --out build/cmp-mismatch
    signoff sim signoff/crossings/crossings.toml comparator comparator_weight --corner fast_wcs,fast_hot_low,slow_bcs --samples 0 -j 2 --out build/cross-cmp
    signoff sim signoff/bazel.toml comparator_mismatch --corner slow --samples 30 --seed 2 -j 2 --out build/cmp-mismatch-seed2

The first fix's wiring was read with `signoff run signoff/comparator.toml --only pex` on the
layout of commit 609564d, and its two further sets of samples with the mismatch command above
and `--seed 1` or `--seed 2` on the same layout.
