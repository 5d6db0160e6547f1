# Modulator bench run time and solver failures

## What failed
The first modulator bench, 320 clock cycles with a 10 ns step limit at reltol 1e-4, had not
finished at slow after 30 CPU minutes, against 6 minutes planned. With reltol 1e-3 it ran 2 to 3
times faster in 20-cycle runs, but stopped with "timestep too small" at slow (at 877 us on node refn, and with a
50 ns step limit at 37 to 232 us on node refp), with and without itl4=100, rshunt or 1 pF of
reference decoupling.

## Cause
The transient is bound by the PSP model evaluation. A profiled 30 us run (then 384 MOS devices,
with the flip-flop loads) spent 92% of its time loading the matrix, about 3 ms per Newton
iteration at about 4 iterations per time point, and 6% factoring and solving it. Every edge of
the 30 or so per period needs its own time points. The cause of the stops at reltol 1e-3 was
not isolated. They sit at a DAC switch closing on a reference node, and one suspect is the
55 mOhm series resistor of every cap_cmim, which makes the plate nodes very stiff.

## Fix
The bench stays at reltol 1e-4 with gear integration. The step limit is 50 ns instead of 10 ns,
the clock starts after the 10 us supply ramp, and the decimator's flip-flops are replaced by one
sg13g2_inv_1 each with the same input capacitance (2 devices instead of 30), which leaves 330 MOS devices. The bench runs
29 to 38 CPU minutes a corner, so it carries `minutes` in the configuration. Fewer devices in
the doublers and the phase generator are the next step to cut it.
