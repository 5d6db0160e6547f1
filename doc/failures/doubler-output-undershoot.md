# Doubler output stage driven 0.3 V below ground

## What failed
The first gate stress run (gate stress bench, fast, 0.65 V, 0 C) gave 1.57 V between gate and
drain of a doubler's output inverter, against the 1.32 V that an sg13_lv gate takes. Every doubler
showed it, and each time the inverter's input node lo sat 0.31 to 0.34 V below ground for a few
nanoseconds while the boosted output was still high.

## Cause
When the doubler input falls, xlsnl turns off before the input inverter turns xlsnr on, so lo is
left floating low. xlsnr then pulls hi down within half a nanosecond, because hi carries only the
gate of the long latch PMOS. That gate (0.15 um by 2 um) couples hi's 1.2 V fall into lo, whose
other load is about as large. A single doubler with its input 8 ns after the clock edge showed
-0.21 V on lo. In the phase generator's timing the pump plates switch at the same instant and the
dip reached -0.34 V.

## Fix
A second pull-down on lo (xlsnd, the size of xlsnl) is driven from the input one inverter later,
so lo stays held until hi has fallen. The rising edge needs nothing, since xlsnl turns on before
xlsnr turns off. lo now dips by 13 mV in the single-doubler deck and by 28 mV in the gate stress
bench, where the worst device is a refp switch (gate at 1.29 V, plate kicked 23 mV below
ground) at 1.311 V. Two devices were added to each doubler. A keeper on lo gated by hi was also
tried and left lo at -0.13 V, because hi falls too fast for a keeper to hold.
