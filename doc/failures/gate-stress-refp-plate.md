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
precharge length is a parameter, lprecharge, 0.35 um by default. Once the high pump node is a
threshold above the low one, the other precharge NMOS conducts, and its channel loads the high
node like a capacitor to vdd. A longer device therefore takes more of the boost, most at fast,
where vdd less the threshold is largest. The two doublers of the refp switches (dacpp and dacpn)
take 3 um, set once in circuit/modulator.sp. The other five doublers are unchanged.

A refp switch needs far less than 2 vdd to stay off, since its source is at refp, which equals
vdd. The length was chosen from the runs below, on commit 3a94b60 with the parameter added and
the length changed, without mismatch. The refp PMOS column is the worst gate-to-terminal voltage
of the four refp PMOS at 0 C, the held_refp_gate column is at 70 C, and the level is dacppb's at
the end of its phase at fast.

| precharge | refp PMOS, fast | refp PMOS, fast_wcs | gate_stress, fast | gate_stress, fast_wcs | held_refp_gate, fast | dacppb level, fast |
|---|---|---|---|---|---|---|
| 0.35 um | 1.3189 V | 1.3201 V | 1.3189 V | 1.3201 V | 1.7876 | 1.7828 |
| 2 um | 1.3086 V | 1.3118 V | 1.3086 V | 1.3118 V | 1.7765 | 1.7718 |
| 3 um | 1.3024 V | 1.3066 V | 1.3089 V | 1.3086 V | 1.7668 | 1.7656 |
| 6 um | 1.2842 V | 1.2914 V | 1.3083 V | 1.3086 V | 1.7391 | 1.7480 |

From 3 um on, the row is set by the ph2 doubler's level shifter. Its node lo peaks 14 mV above
the doubler's boosted rail, and its input ph2 dips up to 18 mV below ground while lo is high, so
a longer device buys nothing on the row. Commit 873ec26 had used 6 um, which costs more than
twice as much held level. doubler_level is set by ph1b and stays at 1.718 at fast for every
length.

Two other ways were tried or weighed for commit 873ec26:
- A MIM of 3 um sides from each pump node to vss gave about the same result. It needs a device
  that the other doublers leave out, and neither a size of 0 (the mismatch models divide by it),
  nor m=0 (a floating node, which stops the benches that start with uic), nor .if (the sign-off
  netlister moves it ahead of the devices) does that.
- A smaller pump was not used, because the level after each DAC phase comes from sharing the
  pump with the gate load, and a smaller pump loses more there than on the held level.

## Withdrawn and restored
The 6 um devices of commit 873ec26 were taken out in commit 286b19d, because three of six
transistor runs of the whole modulator in two CI runs stopped with "timestep too small" on refp.
The stops were a solver fault. A Newton iterate far out of range made the kit's PSP model take
the square root of a small negative number in its junction recombination term, every later
iterate was NaN, and refp was only the first free node that ngspice named. Every transient deck
now runs with `.option klu`, which runs such decks through, and the benches' references carry
2 pF of pad capacitance (commit b1a6580). The mend is back with 3 um (commit 45b5f01). The whole
modulator bench was not run with it in this work.

## Results
All runs are on the circuits of commit 45b5f01, with integrator1 extracted, without mismatch
except doubler_boost. gate_stress, stack_middle_low and doubler_peak run at 0 C.

| row | tt | slow | fast | fast_wcs | fast_hot_low |
|---|---|---|---|---|---|
| gate_stress (V) | | | 1.3089 | 1.3086 | 1.2051 |
| worst refp PMOS (V) | | | 1.3024 | 1.3066 | 1.1022 |
| stack_middle_low (mV) | | | 47.98 | 45.22 | 50.31 |
| held_refp_gate | 1.8746 | 1.9163 | 1.7668 | 1.7835 | 1.7749 |
| doubler_level | 1.7883 | 1.8038 | 1.7183 | 1.7545 | 1.7126 |
| dacppb, dacpnb level | 1.8431, 1.8431 | 1.8575, 1.8575 | 1.7656, 1.7651 | 1.7946, 1.7949 | 1.7591, 1.7594 |
| doubler_peak (V) | | | 1.2753 | 1.2797 | 1.0812 |
| doubler_startup (cycles) | 2 | 2 | 2 | 2 | 2 |
| switch_leakage (nA) | 0.0068 | 0.00057 | 0.3165 | 0.3165 | 0.2879 |
| dac_overlap (ns) | 0 | 0 | 0 | 0 | 0 |

- At fast and fast_wcs the worst device is in the ph2 doubler (xlsnl at fast, xoutn at
  fast_wcs). At fast_hot_low it is a start-up switch of the bench.
- doubler_level is set by ph1b at every corner. The refp doublers end their phase 0.047 above
  it at fast and at fast_hot_low.
- doubler_boost, 30 mismatch samples at slow: 1.7945 at the least (sample 23), every sample run
  to its end.
- The refp switch's own off-current at fast is 4.5 pA.

## Commands
The worst devices were read from each gate stress run's gate_stress.raw with the readers of
scripts/gate_stress.py. The length runs changed lprecharge_refp in a working copy of
circuit/modulator.sp, one length at a time, with the first command below (build/sweep-l0.35u,
build/sweep-l2u, build/sweep-l3u and build/sweep-l6u).

```
signoff sim signoff/crossings/crossings.toml gate_stress switch_leakage doubler --corner fast,fast_wcs --samples 0 -j 2 --out build/sweep-l3u
signoff sim signoff/bazel.toml doubler -j 2 --out build/refp-doubler
signoff sim signoff/bazel.toml switch_leakage gate_stress -j 2 --out build/refp-leak-stress
signoff sim signoff/crossings/crossings.toml gate_stress doubler switch_leakage --corner fast_wcs,fast_hot_low --samples 0 -j 2 --out build/cross-refp
```
