comparator decisions at 50 mV and offset search with mismatch

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* CLOCK
* One 256 kHz phase-1 pulse in six, so that the 2 pF input settles through 1 MOhm (ten time
* constants) before each decision. Pulses start at 2u, 25.4375u and 48.875u.
vclock clksrc 0 pulse(0 {vdd} 2u 5n 5n 1.94813u 23.4375u)
rclock clksrc clk 1k

* INPUT SOURCES
* Summing input -50 mV for the first pulse (presets q = 0), +50 mV for the second, -50 mV for the third.
* The offset search alters vsearchp and vsearchn and runs only up to the end of the first pulse.
vin2p src2p 0 pwl(0 {vdd/4-25m} 5u {vdd/4-25m} 5.01u {vdd/4+25m} 29u {vdd/4+25m} 29.01u {vdd/4-25m})
vin2n src2n 0 pwl(0 {vdd/4+25m} 5u {vdd/4+25m} 5.01u {vdd/4-25m} 29u {vdd/4-25m} 29.01u {vdd/4+25m})
vsearchp srch2p src2p 0
vsearchn srch2n src2n 0
rin2p srch2p in2p 1meg
rin2n srch2n in2n 1meg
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
save v(vdd) v(clk) v(q)
tran 10n 51u

let vsupply = v(vdd)[0]
let vh = 0.5*vsupply
let vqhigh = 0.9*vsupply
let vqlow = 0.1*vsupply

* EDGES OF THE DECIDING PULSES
let tedgepos = 1
let tedgeneg = 1
meas tran tedgepos when v(clk)=vh rise=2
meas tran tedgeneg when v(clk)=vh rise=3

* SR LATCH STATE AT THE END OF PHASE 1
* Measures that find nothing keep a wrong level, so a dead comparator counts two errors.
let tendpos = tedgepos + 1.9e-6
let tendneg = tedgeneg + 1.9e-6
let qendpos = 0
let qendneg = vsupply
meas tran qendpos find v(q) at=tendpos
meas tran qendneg find v(q) at=tendneg
let wrong_decisions = 0
if qendpos < vh
  let wrong_decisions = wrong_decisions + 1
end
if qendneg > vh
  let wrong_decisions = wrong_decisions + 1
end
print wrong_decisions

* DECISION TIMES
* A crossing is measured only where q starts on the wrong side and ends on the right one, so the
* measure always finds it. Every other case keeps the sentinel of 10 us.
let qstartpos = vsupply
let qstartneg = 0
meas tran qstartpos find v(q) at=tedgepos
meas tran qstartneg find v(q) at=tedgeneg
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
let decision_ns = decision_pos_ns
if decneg > decpos
  let decision_ns = decision_neg_ns
end
print decision_pos_ns decision_neg_ns decision_ns

* OFFSET SEARCH
* Bisection on the summing input between -64 and +64 mV, one pulse a step, 9 steps to 0.25 mV.
* The pwl sources sit at -50 mV until 5u, which the search sources cancel. The search state
* lives in the const plot because each step replaces the transient plot.
set vhalf = $&vh
setplot const
let threshold = $vhalf
let low = -0.064
let high = 0.064
let step = 0

* A step that stops on a NaN iterate from the PSP model is run again once with the trapezoidal
* rule, which takes other iterates. A step that stops twice voids the search.
let stops = 0
while step < 9
  let middle = (low + high)/2
  let shift = 0.025 + middle/2
  alter vsearchp dc = shift
  alter vsearchn dc = -shift
  destroy all
  tran 10n 3.95u
  if time[length(time) - 1] lt 3.949u
    echo "solver_retry: search step stopped, run again with the trapezoidal rule"
    destroy all
    option method=trap
    tran 10n 3.95u
    option method=gear
    if time[length(time) - 1] lt 3.949u
      let stops = stops + 1
    end
  end
  let qread = 0
  meas tran qread find v(q) at=3.9u
  if qread > threshold
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = (low + high)/2*1e3
if low < -0.0639 or high > 0.0639
  let offset_mv = 1e3
end
if stops > 0
  let offset_mv = 1e3
end
print offset_mv
.endc

.end
