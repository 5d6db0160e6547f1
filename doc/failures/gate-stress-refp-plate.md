# Refp switch gate over the limit while its plate is kicked below ground

## What failed
The gate stress bench, with integrator1 extracted and driven by the phase generator and the
doublers at +-0.5 full scale, read 1.3189 V at ff, 0.65 V, 0 C with bcs passives and 1.3201 V
with wcs passives, against the 1.32 V that an sg13_lv gate takes. The worst device was
xint1.x9, the refp PMOS of the p side's second Cs (drain sbp_b, gate dacppb). With wcs
passives its gate was at 1.2893 V, held off by its doubler, and its drain at -30.8 mV. The
other three refp PMOS read within 2 mV of it.

## Cause
The DAC switches open on ph1e, before the input switches open on ph1, so each Cs floats for a
few nanoseconds with only its top plate on the input. When ph1b then falls, the input switch's
channel charge and overlap, and the ph1 wire beside the top plate, pull both plates of the Cs
down together. In the run with wcs passives:
- the refn switch of the second Cs opened at 21.494 us and left sbp_b at -1.3 mV;
- ph1b fell from 1.27 V to 0 V between 21.499 and 21.500 us, and sbp_t and sbp_b fell by
  30.5 and 29.4 mV;
- both stayed there until ph2 rose at 21.502 us and closed the stack, and the 1.3201 V was
  read just before.

A plate that sampled refn therefore goes below ground while its refp switch is held off near
2 vdd. The kick was 22 to 31 mV in every run, so the stress follows the held level, which comes
nearest to 2 vdd at 0.65 V and 0 C (1.983 vdd).

## Fix
integrator1 is signed off as drawn, so we hold the refp gates lower instead. The doubler's
precharge length is now a parameter, lprecharge, 0.35 um by default. Once the high pump node
is a threshold above the low one, the other precharge NMOS conducts, and its channel loads the
high node like a capacitor to vdd. A longer device therefore takes more of the boost. The two
doublers of the refp switches (dacpp and dacpn) take 6 um, which lowers their level by 1% of
vdd at slow and by up to 5% at fast, where vdd less the threshold is largest. The other five
doublers are unchanged.

A refp switch needs far less than 2 vdd to stay off, since its source is at refp, which equals
vdd. Its off-current at fast went from 4.6 to 4.4 pA. The weaker 6 um precharge costs little
at slow, where the refp doublers' level fell by 0.019 of vdd and start-up still takes 2 cycles.

Two other ways were tried or weighed:
- A MIM of 3 um sides from each pump node to vss gave about the same result, with 0.01 more
  held level at fast. It needs a device that the other doublers leave out, and neither a size
  of 0 (the mismatch models divide by it), nor m=0 (a floating node, which stops the benches
  that start with uic), nor .if (the sign-off netlister moves it ahead of the devices) does
  that.
- A smaller pump was not used, because the level after each DAC phase comes from sharing the
  pump with the gate load, and a smaller pump loses more there than on the held level.

The worst device is now the ph2 doubler's level shifter. Its node lo rises about 14 mV above
the boosted rail through the gate of xlsnl when ph2 rises, and reads 1.3084 V against its input
at fast and 1.3086 V with wcs passives.

## Results
Before is commit 726fa5b, after is the same with the change. Every row ran without mismatch
samples except doubler_boost, whose before figure is the CI figure in the Results section of the
project overview.
gate_stress, stack_middle_low and doubler_peak run at 0 C.

| row | corner | before | after |
|---|---|---|---|
| gate_stress (V) | fast, fast_wcs | 1.3189, 1.3201 | 1.3084, 1.3086 |
| gate_stress (V) | fast_hot_low, slow_bcs | 1.2051, 1.2049 | 1.2051, 1.2049 |
| worst refp PMOS (V) | fast, fast_wcs | 1.3189, 1.3201 | 1.2843, 1.2914 |
| worst refp PMOS (V) | fast_hot_low, slow_bcs | 1.1149, 1.1148 | 1.0883, 1.0963 |
| stack_middle_low (mV) | fast, fast_wcs | 51.46, 48.39 | 51.62, 48.58 |
| stack_middle_low (mV) | fast_hot_low, slow_bcs | 52.10, 80.59 | 52.18, 80.73 |
| held_refp_gate | tt, slow, fast | 1.8802, 1.9216, 1.7876 | 1.8623, 1.9104, 1.7391 |
| held_refp_gate | fast_wcs, fast_hot_low, slow_bcs | 1.8005, 1.7878, 1.9127 | 1.7580, 1.7550, 1.8993 |
| doubler_level | tt, slow, fast | 1.7878, 1.8039, 1.7182 | 1.7883, 1.8037, 1.7170 |
| doubler_level | fast_wcs, fast_hot_low, slow_bcs | 1.7545, 1.7127, 1.7772 | 1.7548, 1.7129, 1.7775 |
| dacppb level | fast, fast_hot_low | 1.7817, 1.7751 | 1.7471, 1.7444 |
| doubler_boost, 30 samples | slow | 1.795 | 1.7950 |
| doubler_peak (V) | tt, slow, fast | 1.1942, 1.1002, 1.2896 | 1.1824, 1.0924, 1.2681 |
| doubler_peak (V) | fast_wcs, fast_hot_low, slow_bcs | 1.2908, 1.0917, 1.1003 | 1.2710, 1.0799, 1.0919 |
| switch_leakage (nA) | fast, fast_wcs, fast_hot_low | 0.3165, 0.3165, 0.2879 | 0.3165, 0.3165, 0.2879 |
| doubler_startup (cycles) | every corner | 2 | 2 |
| dac_overlap (ns) | every corner | 0 | 0 |
| refp_plate_error (mV) | slow | 0.002556 | 0.002556 |

In the first gate_stress row the worst device changed from the refp PMOS to the ph2 doubler.
At fast_hot_low and slow_bcs the row is set by a start-up switch of the bench. doubler_level and
doubler_boost are set by ph1b, whose doubler did not change. The refp doublers still end their
phase above it (1.744 against 1.713 at fast_hot_low), and ph1b's level moved by 0.0012 at most.
The integrator bench drives the DAC switches from stand-in phases, so refp_plate_error cannot
move. The clocking supply at tt rose from 150 to 154 nW, the charge of the longer gates.

## Commands
The waveforms and the worst devices were read from each gate stress run's gate_stress.raw with
the readers of scripts/gate_stress.py.

```
signoff sim signoff/bazel.toml gate_stress --corner fast -j 1
signoff sim signoff/crossings/crossings.toml gate_stress --corner fast_wcs,fast_hot_low,slow_bcs -j 2
signoff sim signoff/bazel.toml doubler switch_leakage --corner tt,slow,fast --samples 0 -j 2
signoff sim signoff/crossings/crossings.toml doubler switch_leakage --corner fast_wcs,fast_hot_low,slow_bcs --samples 0 -j 2
signoff sim signoff/bazel.toml doubler --corner slow -j 2
signoff sim signoff/bazel.toml integrator --corner slow -j 1
```

## Withdrawn
The 6 um precharge devices were taken out again in commit 286b19d. In the CI runs of commits
640693f and a4e1a90, three of the six transistor runs of the whole modulator stopped with
"timestep too small" on refp: the agreement runs at slow and at fast, and then, with refp and
refn decoupled by 10 pF, the modulator bench at slow (the note Transistor runs stopped on refp).
A copy of the agreement run at fast ran past its failing edge with 0.35 um. The refp doublers
are back to 0.35 um, so gate_stress at ff, 0.65 V, 0 C with wcs passives is missed again
(1.3201 V), and the row is listed in `signoff/pending`. A mend must hold the refp gates lower
without the runs stopping, or cut the plate's kick.
