comparator decision at 1 mV overdrive with the integrator loads

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* CLOCK
* One 256 kHz phase-1 pulse in six, so that the 2 pF input settles through 1 MOhm (ten time
* constants) before each measured decision. Pulses start at 2u, 25.4375u and 48.875u.
vclock clksrc 0 pulse(0 {vdd} 2u 5n 5n 1.94813u 23.4375u)
rclock clksrc clk 1k

* INPUT SOURCES
* Summing input -1 mV for the first pulse (presets q = 0), +1 mV for the second, -1 mV for the third.
vin2p src2p 0 pwl(0 {vdd/4-0.5m} 5u {vdd/4-0.5m} 5.01u {vdd/4+0.5m} 29u {vdd/4+0.5m} 29.01u {vdd/4-0.5m})
vin2n src2n 0 pwl(0 {vdd/4+0.5m} 5u {vdd/4+0.5m} 5.01u {vdd/4-0.5m} 29u {vdd/4-0.5m} 29.01u {vdd/4+0.5m})
rin2p src2p in2p 1meg
rin2n src2n in2n 1meg
vvcm vcmsrc 0 {vdd/4}
rvcm vcmsrc vcm 1k
rin1p vcm in1p 1meg
rin1n vcm in1n 1meg

* INTEGRATOR CAPACITORS
xc1p in1p vss cap_cmim w=56.56u l=56.56u   $ C1 of integrator1, 4.8 pF
xc1n in1n vss cap_cmim w=56.56u l=56.56u
xc2p in2p vss cap_cmim w=25.17u l=25.17u   $ C2 of integrator2, 0.95 pF
xc2n in2n vss cap_cmim w=25.17u l=25.17u

* DEVICE UNDER TEST
xdut in2p in2n in1p in1n clk q qb valid vdd vss comparator

* OUTPUT LOADS
* The gates that q, qb and valid drive in the phase generator (the DAC gating NANDs and the
* enable NAND), and the bit's level shifter on q.
vlogic vdd_logic 0 {vdd_logic}
xlsbit q bit vdd vdd_logic vss level_shifter
xlqn1 lq1 q vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xlqp1 lq1 q vdd vdd sg13_lv_pmos w=0.4u l=0.25u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlqn2 lq2 q vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xlqp2 lq2 q vdd vdd sg13_lv_pmos w=0.4u l=0.25u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlbn1 lb1 qb vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xlbp1 lb1 qb vdd vdd sg13_lv_pmos w=0.4u l=0.25u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlbn2 lb2 qb vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xlbp2 lb2 qb vdd vdd sg13_lv_pmos w=0.4u l=0.25u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlvn1 lv1 valid vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlvp1 lv1 valid vdd vdd sg13_lv_pmos w=0.4u l=0.25u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xcwq q vss cparasitic c=5f
xcwqb qb vss cparasitic c=5f
xcwvalid valid vss cparasitic c=5f

* SR LATCH START
* Without a defined start the operating point can land on the SR latch's metastable point,
* which stopped a transient at the first clock edge with mismatch.
.ic v(q)=0 v(qb)={vdd}

* SOLVER
* abstol at 100 pA, 1e-4 of the edge currents. With the default 1 pA some mismatch samples
* stopped with "timestep too small" on clk at a latch or doubler edge.
.option abstol=1e-10

* KLU, since a Newton iterate far out of range can make the PSP model return NaN and stop
* the run with "timestep too small" (the modulator bench has the case).
.option klu

.control
set num_threads=1
save v(vdd) v(clk) v(q) v(qb) v(valid) v(in2p) v(in2n) v(in1p) v(in1n) i(vsup)
tran 2n 51u

let vsupply = v(vdd)[0]
let vh = 0.5*vsupply
let vqhigh = 0.9*vsupply
let vqlow = 0.1*vsupply

* EDGES OF THE MEASURED PULSES
let tedgepos = 1
let tedgeneg = 1
meas tran tedgepos when v(clk)=vh rise=2
meas tran tedgeneg when v(clk)=vh rise=3

* STATE AT THE START AND END OF PHASE 1
let tendpos = tedgepos + 1.9e-6
let tendneg = tedgeneg + 1.9e-6
let qstartpos = vsupply
let qstartneg = 0
let qendpos = 0
let qendneg = vsupply
meas tran qstartpos find v(q) at=tedgepos
meas tran qstartneg find v(q) at=tedgeneg
meas tran qendpos find v(q) at=tendpos
meas tran qendneg find v(q) at=tendneg

* DECISIONS
* A crossing is measured only where q starts on the wrong side and ends on the right one, so the
* measure always finds it. Every other case keeps the sentinel of 10 us.
let decpos = 1e-5
let decneg = 1e-5
if qstartpos < vqhigh and qendpos > vqhigh
  meas tran tqpos when v(q)=vqhigh rise=1 td=tedgepos
  let decpos = tqpos - tedgepos
end
if qstartneg > vqlow and qendneg < vqlow
  meas tran tqneg when v(q)=vqlow fall=1 td=tedgeneg
  let decneg = tqneg - tedgeneg
end
let decision_pos_ns = decpos*1e9
let decision_neg_ns = decneg*1e9
let decision_ns = decpos*1e9
if decneg > decpos
  let decision_ns = decneg*1e9
end
print decision_pos_ns decision_neg_ns decision_ns

* VALID
let valid_ns = 1e4
let validend = 0
meas tran validend find v(valid) at=tendpos
if validend > vh
  meas tran tvalid when v(valid)=vh rise=1 td=tedgepos
  let valid_ns = (tvalid - tedgepos)*1e9
end
print valid_ns

* ENERGY AND POWER
* One whole 256 kHz period around the positive decision, so leakage is included.
let tstart = tedgepos - 0.1e-6
let tstop = tstart + 3.90625e-6
let charge = 0
meas tran charge integ i(vsup) from=tstart to=tstop
let energy_fj = -charge*vsupply*1e15
let power_nw = energy_fj*1e-15/3.90625e-6*1e9
print energy_fj power_nw

* KICKBACK
* peak-to-peak of each input during the negative decision
let kstart = tedgeneg - 0.05e-6
let kstop = tedgeneg + 1.9e-6
let in2pmax = 0
let in2pmin = 0
let in1pmax = 0
let in1pmin = 0
let diffmax = 0
let diffmin = 0
meas tran in2pmax max v(in2p) from=kstart to=kstop
meas tran in2pmin min v(in2p) from=kstart to=kstop
meas tran in1pmax max v(in1p) from=kstart to=kstop
meas tran in1pmin min v(in1p) from=kstart to=kstop
let diff2 = v(in2p) - v(in2n)
meas tran diffmax max diff2 from=kstart to=kstop
meas tran diffmin min diff2 from=kstart to=kstop
let kickback_in2_uv = (in2pmax - in2pmin)*1e6
let kickback_in1_uv = (in1pmax - in1pmin)*1e6
let kickback_diff_uv = (diffmax - diffmin)*1e6
print kickback_in2_uv kickback_in1_uv kickback_diff_uv
.endc

.end
