comparator weight a of the v1 pair against the v2 pair, at the integrators' common modes

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* CLOCK
* One phase-1 pulse from 200 ns. Each search step is a fresh run from an operating point that
* already holds the inputs and the reset latch at rest, so a longer wait before the edge would
* change nothing. The search checks that the inputs stay put until the edge.
vclock clksrc 0 pulse(0 {vdd} 0.2u 5n 5n 1.94813u 23.4375u)
rclock clksrc clk 1k

* INPUTS
* Both integrators sit about 20 mV above vcm in the modulator. The search alters these sources,
* and the operating point of each step charges the capacitors through 1 MOhm. The model's
* characteriser sets cm1 and cm2 to the integrators' own common modes and runs the first four
* cases alone.
.param cm1 = 0.02 cm2 = 0.02 cases = 8
vin2p src2p 0 {vdd/4+cm2}
vin2n src2n 0 {vdd/4+cm2}
vin1p src1p 0 {vdd/4+cm1}
vin1n src1n 0 {vdd/4+cm1}
rin2p src2p in2p 1meg
rin2n src2n in2n 1meg
rin1p src1p in1p 1meg
rin1n src1n in1n 1meg

* INTEGRATOR CAPACITORS
xc1p in1p vss cap_cmim w=56.56u l=56.56u   $ C1 of integrator1, 4.8 pF
xc1n in1n vss cap_cmim w=56.56u l=56.56u
xc2p in2p vss cap_cmim w=25.17u l=25.17u   $ C2 of integrator2, 0.95 pF
xc2n in2n vss cap_cmim w=25.17u l=25.17u

* DEVICE UNDER TEST
xdut in2p in2n in1p in1n clk q qb valid vdd vss comparator

* OUTPUT LOADS
* The gates that q, qb and valid drive in the phase generator, and the bit's level shifter.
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

.ic v(q)=0 v(qb)={vdd}
.option abstol=1e-10

* OPERATING POINT
* Every operating point of this bench fails the direct Newton iteration after 100 iterations and
* then converges by gmin stepping. noopiter starts with gmin stepping, about 100 iterations less
* a step.
.option noopiter

.csparam vsupply = {vdd}
.csparam cm1_offset = {cm1}
.csparam cm2_offset = {cm2}
.csparam case_count = {cases}

* KLU, since a Newton iterate far out of range can make the PSP model return NaN and stop
* the run with "timestep too small" (the modulator bench has the case).
.option klu

.control
set num_threads=1

* CASES
* v1 differential and v1 common mode against v2's. A trip is the v2 differential at which the
* decision turns, so a = (trip(-x) - trip(+x)) / 2x.
setplot const
let threshold = vsupply/2
let v1_diff = 0*vector(8)
let v1_shift = 0*vector(8)
let v1_diff[0] = 0.02
let v1_diff[1] = -0.02
let v1_diff[2] = 0.09
let v1_diff[3] = -0.09
let v1_diff[4] = 0.02
let v1_diff[5] = -0.02
let v1_diff[6] = 0.02
let v1_diff[7] = -0.02
let v1_shift[4] = 0.015
let v1_shift[5] = 0.015
let v1_shift[6] = -0.015
let v1_shift[7] = -0.015
let trip = 0*vector(8)
let base1 = vsupply/4 + cm1_offset
let base2 = vsupply/4 + cm2_offset

* TRIP SEARCH
* Bisection between -100 and +100 mV to cells of 0.05 mV (200 mV over 4096). After the first
* step at 0 the search tries 6.25, 12.5, 25 and 50 mV on that side before it halves. Each bracket
* found this way is one that plain bisection also reaches, so the trip is unchanged, and a trip
* within 6.25 mV takes 9 steps instead of 12. A trip in the end cell of either side marks the
* case as failed.
let cell = 0.2/4096
let edge = 0.2u
let drift = 0
let late_steps = 0

* A step that stops on a NaN iterate from the PSP model is run again once with the trapezoidal
* rule, which takes other iterates. A step that stops twice voids every case.
let retries = 0
let stops = 0
let case = 0
while case < case_count
  let low = -0.1
  let high = 0.1
  let reach = 0.1/16
  let cm1 = base1 + v1_shift[case]
  let in1p_level = cm1 + v1_diff[case]/2
  let in1n_level = cm1 - v1_diff[case]/2
  alter vin1p dc = in1p_level
  alter vin1n dc = in1n_level
  let step = 0
  while high - low > 1.5*cell
    let middle = (low + high)/2
    if step > 0 and reach < 0.09
      if low > -0.0001 and high > 0.0999
        let middle = reach
        let reach = 2*reach
      end
      if high < 0.0001 and low < -0.0999
        let middle = -reach
        let reach = 2*reach
      end
    end
    let in2p_level = base2 + middle/2
    let in2n_level = base2 - middle/2
    alter vin2p dc = in2p_level
    alter vin2n dc = in2n_level

    * DECISION
    * A first run to 0.8 us past the edge. Once valid is high and q sits at a rail, the latch
    * holds its decision until the clock falls, so q is read there. A latch still resolving gets
    * a second run to the end of phase 1, 1.9 us past the edge. Both runs last at least 1 us and
    * so start with the same first step, because a smaller one turned a decision a few microvolts
    * from its trip.
    destroy all
    tran 10n 1u
    if time[length(time) - 1] lt 0.999u
      echo "solver_retry: search step stopped, run again with the trapezoidal rule"
      let retries = retries + 1
      destroy all
      option method=trap
      tran 10n 1u
      option method=gear
      if time[length(time) - 1] lt 0.999u
        let stops = stops + 1
      end
    end
    let idle = time lt edge
    let moved = vecmax(abs(v(in2p) - v(in2p)[0])*idle)
    let moved = moved + vecmax(abs(v(in2n) - v(in2n)[0])*idle)
    let moved = moved + vecmax(abs(v(in1p) - v(in1p)[0])*idle)
    let moved = moved + vecmax(abs(v(in1n) - v(in1n)[0])*idle)
    if moved > drift
      let drift = moved
    end
    let tail = time gt 0.93u
    let valid_min = vecmin(v(valid) + vsupply*(1 - tail))
    let q_min = vecmin(v(q) + vsupply*(1 - tail))
    let q_max = vecmax(v(q) - vsupply*(1 - tail))
    let decided = 0
    if valid_min > 0.9*vsupply and (q_min > 0.9*vsupply or q_max < 0.1*vsupply)
      let decided = 1
    end
    set read_time = 0.95u
    if decided < 1
      let late_steps = late_steps + 1
      destroy all
      tran 10n 2.15u
      if time[length(time) - 1] lt 2.149u
        echo "solver_retry: search step stopped, run again with the trapezoidal rule"
        let retries = retries + 1
        destroy all
        option method=trap
        tran 10n 2.15u
        option method=gear
        if time[length(time) - 1] lt 2.149u
          let stops = stops + 1
        end
      end
      set read_time = 2.1u
    end
    let qread = 0
    meas tran qread find v(q) at=$read_time
    if qread > threshold
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trip[case] = (low + high)/2
  if low < -0.0999 or high > 0.0999
    let trip[case] = 1
  end
  let case = case + 1
end

* INPUT DRIFT BEFORE THE EDGE
* The four inputs together must move less than 1 uV from their operating point before the clock
* edge, a fiftieth of a cell. Any more voids every case.
setplot const
let input_drift_uv = 1e6*drift
if drift > 1e-6
  let trip[0] = 1
end
if stops > 0
  let trip[0] = 1
end
let solver_retries = retries
let solver_stops = stops

* WEIGHTS
let weight = (trip[1] - trip[0])/0.04
let weight_full = (trip[3] - trip[2])/0.18
let weight_cm_up = (trip[5] - trip[4])/0.04
let weight_cm_down = (trip[7] - trip[6])/0.04
let offset_mv = -1e3*(trip[0] + trip[1])/2
let failed = 0
let case = 0
while case < case_count
  if trip[case] > 0.5
    let failed = 1
  end
  let case = case + 1
end
if failed > 0
  let weight = -1
  let weight_full = -1
  let weight_cm_up = -1
  let weight_cm_down = -1
  let offset_mv = 1e3
end
let trip_mv = 1e3*trip
print trip_mv
print input_drift_uv late_steps solver_retries solver_stops
print weight weight_full offset_mv
if case_count gt 7
  print weight_cm_up weight_cm_down
end
.endc

.end
