# Modulator bench run time and solver failures

## What failed
The first modulator bench, 320 clock cycles with a 10 ns step limit at reltol 1e-4, had not
finished at slow after 30 CPU minutes, against 6 minutes planned. With reltol 1e-3 it ran 2 to 3
times faster in 20-cycle runs, but stopped with "timestep too small" at slow (at 877 us on node refn, and with a
50 ns step limit at 37 to 232 us on node refp), with and without itl4=100, rshunt or 1 pF of
reference decoupling. With a 50 ns step limit the bench then took 29 to 38 CPU minutes a corner,
against an aim of 10.

## Cause
The transient is bound by the PSP model evaluation. A profiled 30 us run (then 384 MOS devices,
with the flip-flop loads) spent 92% of its time loading the matrix, about 3 ms per Newton
iteration at about 4 iterations per time point, and 6% factoring and solving it. Every edge of
the 30 or so per period needs its own time points. A 24-cycle copy of the bench takes 715 time
points and 2,850 Newton iterations a cycle at tt (800 and 3,350 at slow), and 80% of the time
points fall within 50 ns after the two clock edges.

Looser truncation takes fewer points at the edges, but the margin is narrow, and two faults
bound it:
- The comparator decides against the sign of its input. With chgtol at 0.1 pC, 20 of 256
  decisions at tt and 45 at slow went against inputs of up to 24 mV, against 2 of 256 within
  0.15 mV before. Every decision stayed valid and the density stayed within a count, because
  the loop corrects them, but the rms of v1 rose by 6%. We take it that the integration damps
  the latch's regeneration while the truncation error of its small imbalance sits under the
  tolerance. A check of valid decisions and density alone does not see it.
- The runs stop with "timestep too small" on refp (once on refn). We did not isolate the
  cause. Rerun from the same deck, abstol at 100 pA, rshunt and the KLU solver each removed
  some stops and not others, and a 1 kOhm resistor in place of the 55 mOhm inside cap_cmim
  removed two of three.

## Fix
The deck sets trtol to 25 and keeps gear, reltol 1e-4 and the 50 ns step limit. C1 and C2 start
at the loop's equilibrium, and 8 settling cycles replace 64, so the run is 264 cycles instead of
320. The 10 us supply ramp stays, because without it a run at slow with trtol 15 stopped within the
first microsecond, and it costs under half a cycle. The bench prints its own CPU time and Newton
iterations a cycle (cpu_s_per_cycle and iterations_per_cycle, from `scripts/run_time.py`),
since the CPU time of one iteration varies by a factor of up to 2 with the load of this shared
machine.

The trials below ran on the first cut, with the comparator's weight a = 1. Trials on 24-cycle
copies, Newton iterations a cycle. Wrong decisions are those against the
sign of v1 + v2 at the rising edge, out of 22 at tt and at slow.

| setting | tt | slow | wrong at tt | wrong at slow |
|---|---|---|---|---|
| reltol 1e-4, trtol 7 (before) | 2,852 | 3,349 | 0 | 0 |
| trtol 15 | 2,229 | 2,589 | 0 | 0 |
| trtol 25 (chosen) | 1,898 | 2,255 | 0 | 0 |
| trtol 25, 200 ns limit | 1,788 | 2,185 | 0 | 0 |
| trtol 40 | 1,628 | stopped | 0 | |
| reltol 3e-4 | 2,011 | 2,296 | 0 | 2, up to 2.3 mV |
| reltol 5e-4 | 1,643 | 2,014 | 0 | 4, up to 8.7 mV |
| chgtol 0.03 pC | 2,034 | 2,367 | 0 | 0 |
| chgtol 0.1 pC | 1,450 | 1,893 | 5, up to 11 mV | 0 |
| chgtol 0.1 pC, 1 us limit, KLU | 1,264 | 1,751 | 2, up to 5.6 mV | 1, 5.2 mV |
| chgtol 0.2 pC, 1 us limit, KLU | 1,040 | stopped | 5, up to 16 mV | |
| chgtol 1 pC | 849 | stopped | 11, up to 220 mV, 2 invalid | |
| trap | 2,148 | 2,433 | 0 | 0 |

With chgtol 0.1 pC the full runs with a 1 us limit stopped at cycle 250 (tt) and 236 (slow),
and with a 50 ns limit they ran through. trap with chgtol 0.1 pC decides a 1 mV comparator
input wrongly in the comparator bench.

The rows from trtol 15 on, chgtol 0.03 pC and those with KLU were run without the ramp, which
leaves the iterations a cycle unchanged (2,818 at tt with trtol 7). itl4 at 30, maxord 3 and
gmin at 100 pS changed no figure, and vntol at 10 uV and abstol at 100 pA stopped runs at slow.

The full runs with trtol 25, at 1,866, 2,242 and 1,700 iterations a cycle and 3.6 ms an iteration:

| corner | density | ones | v1 rms | cm1 | cm2 | power | CPU |
|---|---|---|---|---|---|---|---|
| tt | 0.6328 | 162 | 20.73 mV | +17.8 mV | +21.9 mV | 0.173 uW | 29.8 min |
| slow | 0.6328 | 162 | 19.18 mV | +17.0 mV | +20.4 mV | 0.149 uW | 35.9 min |
| fast | 0.6328 | 162 | 22.47 mV | +18.8 mV | +25.3 mV | 0.283 uW | 30.2 min |

The 320-cycle bench gave 0.6328 (162 ones), 20.75 mV, +17.1 mV, +20.7 mV and 0.174 uW at tt in
39.5 CPU minutes on the same machine, at 2,788 iterations a cycle and 2.7 ms an iteration. In
iterations the new bench is 1.8 times faster.

Started near equilibrium, the common modes end the run at +17.7 and +21.6 mV at tt, +16.3 and
+19.4 mV at slow and +18.8 and +25.2 mV at fast, so cm2 at fast sits 4.8 mV inside its limit.
Decisions against the input sign are 2 of 256 at tt and fast, within 0.2 mV as before.

With the weight a = 0.2 the bench at tt gives 162 ones again (0.6328), v1 rms 20.38 mV, common
modes +17.1 and +21.5 mV and 0.202 uW with the logic supply, at 1,865 iterations and 6.81 CPU
seconds a cycle, 30.0 CPU minutes for the 264 cycles. That run was `signoff sim
signoff/bazel.toml modulator --corner tt -j 1` on the deck committed with this paragraph, with
the machine otherwise idle apart from two block benches.

With integrator1 and the comparator extracted, the iterations a cycle stay where they were
(1,848 at tt, 2,266 at slow, 1,763 at fast), but each costs more: 8.41, 12.15 and 9.61 CPU
seconds a cycle, 37, 53 and 42 CPU minutes a run (`signoff sim signoff/bazel.toml modulator
--corner C -j 1`, two runs sharing the machine). The extracted comparator has a device for
every finger, and C1 is 16 capacitors, each with the 55 mOhm of the kit's cap_cmim.

## The 10-minute aim
The aim is 10 CPU minutes a corner, 2.3 CPU seconds a cycle. It is not reached, and stays open
in `signoff/pending` as `modulator_run_time`. Three approaches were tried:
- Solver settings (the table above). trtol 25 is the loosest setting that keeps every decision
  with the sign of its input at tt and slow and ends every run. It gives 1.5 times fewer
  iterations than trtol 7.
- A shorter run. The equilibrium start lets 8 settling cycles replace 64, 1.2 times fewer
  cycles. The 256 counted cycles can't shrink, because the agreement limit needs them.
- Fewer devices. The shared plate drivers and the shared refresh inverters above, one 1.7 to
  2.5 times slower and the other 6% faster.

A profile of a 30 us run puts three quarters of the CPU time in the PSP model's evaluation, and
the phase generator and the seven doublers alone take 80% of the Newton iterations of the whole
modulator. The cost is the device count times the iterations, and the iterations follow the
edges, about 30 in each period, which the phase logic, the doublers' 28 refresh inverters and
the comparator make in cascade. A further factor of 3 needs fewer edges a period, that is a
phase generator and doublers drawn for it, not a solver setting. Anything looser than trtol 25
needs both faults above understood first.

## Tolerances after the NaN stops
The stops on refp turned out to be NaN iterates from the kit's PSP model (the note Transistor
runs stopped on refp). The deck now sets KLU, trtol 15 and a 1 TOhm node shunt, and runs a
stopped transient once more at trtol 7. On the design of 3ae55c9 (with 2 pF on the references)
trtol 15 takes 624k, 717k and 542k Newton iterations at tt, slow and fast, 16 to 22% more than
trtol 25, and a stopped run costs a second transient. The saving of trtol 25 was partly an
error: at slow it read the rms of v1 11 to 18% above the 19.29 mV of trtol 7 and 15.

## Where the time goes, measured again
A 24-cycle copy of the bench as committed in 726fa5b (the same start, the transient ended at
103.75 us) was run with `signoff sim` at tt, one thread a run, on a machine otherwise idle:

| run | Newton iterations | accepted points | rejected points | CPU s | CPU s a cycle |
|---|---|---|---|---|---|
| as committed, alone | 46,812 | 8,018 | 2,555 | 137.9 | 5.75 |
| as committed, two runs at once | 46,812 | 8,018 | 2,555 | 137.2 | 5.72 |
| as committed, eight runs at once | 46,812 | 8,018 | 2,555 | 151.6 to 157.0 | 6.3 to 6.5 |
| comparator and integrator1 from their schematics | 46,149 | 7,821 | 2,471 | 114.5 | 4.77 |
| both level shifters left out | 41,087 | 7,244 | 2,159 | 129.9 | 5.41 |

- Eight runs at once cost 10 to 14% more CPU a run than one. The CI run of 3274514 read 9.27 s
  a cycle at tt, 1.6 times the figure alone, more than its own parallel runs explain, so that CI
  run shared the machine with other work. Alone, the whole bench would take about 25 CPU minutes
  at tt, still 2.5 times the aim.
- The extracted comparator has a device for every finger (78 against 44) and integrator1 has 64
  capacitors against 6. Together they cost 17% of the CPU and no iterations.
- The two level shifters (16 of the 385 MOS devices) cause 12% of the Newton iterations, because
  their contention stage switches slowly and on its own, apart from the other edges. Left out,
  the run is 6% cheaper.
- The time points sit in the edge cascades: about 40% in the 100 ns after the rising clock edge
  and 36% in the 200 ns after the falling one, and 18% are the 50 ns step limit between them.

Each discrete switching event costs some 10 to 15 time points and 50 to 60 Newton iterations,
and each iteration evaluates every device, so the cost is the device count times the number of
events in a period (about 32). No single block holds a factor of 2.5. The plan assumed 200 PSP
devices, and the drawn modulator has 385.
