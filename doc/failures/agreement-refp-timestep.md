# Transistor runs stopped on refp

## What failed
The CI run of commit 640693f stopped the agreement bench's transistor run at slow (764.1 us) and
at fast (123.28 us, the start of a rising clock edge) with "timestep too small" and "trouble with
node refp". The CI run of commit 286b19d stopped the modulator bench at slow at 541.5 us, 0.24 us
after a rising clock edge, on refp again. The CI run of 640693f also stopped one of the 30
mismatch samples of the comparator_mismatch bench at slow on node clk.

Two mends were withdrawn because of these stops: the comparator layout with mirrored latch twins
(commit 5d3d28b) and the 6 um precharge devices of the refp doublers (commit 873ec26). 10 pF on
refp and refn (commit a4e1a90) moved the stop but did not remove it.

## Cause
refp is not at fault. The fast case was traced on the deck of 640693f at fast:
- With `set ngdebug` the run prints "non-convergence, node refp is nan" at every retry before it
  stops at 123.281 us.
- Run in gdb with invalid floating-point operations trapped (a preloaded library that calls
  `feenableexcept(FE_INVALID)`), the first trap is a square root (`sqrtsd`) in `eval_0` of the
  kit's PSP model, psp103.osdi, so the model took the square root of a negative number.

A Newton iterate far outside the physical range drives the model there. Every later iterate is
NaN, so no smaller step recovers, and ngspice names refp because it is the first free node of its
table. The layout and doubler changes only moved the edge at which such an iterate came up. The
slow stop was not traced again in this way. It has the same signature (a stop on refp 0.22 to
0.24 us after a rising edge) and goes away with the same fix.

## Fix
Every transient deck sets `.option klu`, and the modulator deck also sets trtol 15 and
rshunt 1e12 (1 TOhm from every node to ground, under 1 pA at any node). The comparator noise
bench keeps the default solver, because KLU breaks .noise. The kit's model is not patched.

KLU takes other Newton iterates on the same circuit, but it is no cure by itself: which edge
meets a wild iterate moves with every setting, and at slow a run stops about as often as not.
Each trial below is a whole 264-cycle deck as `signoff sim` wrote it at that commit, rerun by
ngspice with only its options changed (run folders build/repro, build/klu-*, build/t*, build/try*
and build/klu15-slow in worktrees of 640693f, 286b19d and b1a6580, not kept). Densities are over the 256
counted cycles, and v1 rms is the deck's rms of v1 over them.

| deck | options | result | Newton iterations | CPU |
|---|---|---|---|---|
| agreement, 640693f, fast | sparse, trtol 25 | stopped at 123.281 us on refp | | |
| agreement, 640693f, fast | KLU, trtol 25 | ran through, density 0.4180 (107 of 256) | 468k | 26.7 min |
| modulator, 286b19d, slow | sparse, trtol 25 | stopped at 541.49 us on refp | | 17.6 min |
| modulator, 286b19d, slow | KLU, trtol 25 | stopped at 932.04 us on xdut.ph2b | 548k | 31.4 min |
| modulator, 286b19d, slow | KLU, trtol 15 | stopped at 939.80 us on refp | 643k | 39.4 min |
| modulator, 286b19d, slow | KLU, trtol 25, rshunt | stopped at 529.72 us on refp | 311k | 18.1 min |
| modulator, 286b19d, slow | sparse, trtol 15, rshunt | stopped at 88.24 us on refp | 56k | 3.3 min |
| modulator, 286b19d, slow | KLU, trtol 15, rshunt | ran through, v1 rms 19.28 mV | 712k | 41.0 min |
| modulator, 286b19d, slow | KLU, trtol 7 | ran through, v1 rms 19.28 mV | 908k | 53.4 min |
| modulator, b1a6580, slow | KLU, trtol 25 | stopped at 877.30 us on refp | | |
| modulator, b1a6580, slow | KLU, trtol 25, rshunt | ran through, density 0.6406, v1 rms 21.40 mV | 607k | 38.0 min |
| modulator, b1a6580, slow | KLU, trtol 15 | ran through, density 0.6367, v1 rms 19.29 mV | 717k | 43.9 min |
| modulator, b1a6580, slow | KLU, trtol 7 | ran through, density 0.6367, v1 rms 19.29 mV | 903k | 53.9 min |

b1a6580 is the design of 3ae55c9 with KLU and 2 pF of pad capacitance on the references. Its
deck at 8fee5be, without either, ran through at slow with density 0.6328 and v1 rms 22.68 mV
(598k iterations), at tt with 0.6406 and 21.60 mV, and at fast with 0.6406 and 23.31 mV (run
folder build/base). With KLU and trtol 15 the same design gave 0.6406 and 21.57 mV at tt and
0.6406 and 23.32 mV at fast (build/try15-tt, build/try15-fast), so the density stays within one
count of the old deck at every corner. The rms of v1 stays within 0.2% at tt and fast but is 15%
lower at slow, where trtol 7 gives the same 19.29 mV as trtol 15: the old deck's trtol 25 read
it high there. The CPU figures were read with other simulations sharing the machine.

The references also carry 2 pF of pad and ESD capacitance beside their 1 kOhm source resistors
in every bench that feeds them, as a bonded reference has. It makes the source more faithful and
is not counted as a fix for the stops: 10 pF alone did not remove them.
