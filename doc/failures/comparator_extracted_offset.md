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

The extraction now gives these loads, 230 fF of wiring in all:

| nets | extracted |
|---|---|
| ap, an | 15.9 fF, 15.9 fF |
| setb, resetb | 14.6 fF, 14.6 fF |
| xs, xr | 5.4 fF, 5.4 fF |
| set, reset | 13.4 fF, 12.5 fF |

The comparator bench decides in 135 ns at slow and 23 ns at tt on the extracted netlist. The
offset search without mismatch reads -0.125 mV at slow, -0.375 mV at tt and -1.125 mV at fast,
against +0.125 mV for the schematic at fast, so the bench's 1 mV decision still fails at fast.
The remaining difference is in the logic's coupling to the clocks (set has 0.60 fF to clk and
0.65 fF to clkb, reset 0.34 fF and 0.42 fF, and setb 0.11 fF more to clkb than resetb), which
matters most at fast, where the decision takes about as long as the clock edge.
