phases and the seven doublers from a supply ramp, with their switch loads

* SUPPLIES, 0 TO VDD IN 10 US
vclocking vdd_clocking 0 pwl(0 0 10u {vdd})

* CLOCK THROUGH 1 KOHM
* The clock follows the supply ramp for its first three cycles, then runs at full swing.
* Written by bench/sources.py (python3 bench/sources.py doubler), as are q and qb below.
vclk_ramp clk_src clk_mid pwl(0.0000n 0 5.0000n {vdd*0.000500} 1953.1250n {vdd*0.195312} 1958.1250n 0 3906.2500n 0 3911.2500n {vdd*0.391125} 5859.3750n {vdd*0.585938} 5864.3750n 0 7812.5000n 0 7817.5000n {vdd*0.781750} 9765.6250n {vdd*0.976562} 9770.6250n 0 11718.7500n 0)
vclk_run clk_mid 0 pulse(0 {vdd} 11718.7500n 5n 5n 1948.1250n 3906.25000n)
rclk clk_src clk 1k

* BIT AND VALID THROUGH 1 KOHM
* q changes 300 ns into phase 1 and toggles for 7 cycles from the fourth clock, then holds 0.
* valid rises 500 ns into phase 1 and falls 10 ns after clk, with clkc.
vq q_src 0 pwl(0.0000n 0 12018.7500n 0 12023.7500n {vdd*1} 15925.0000n {vdd*1} 15930.0000n 0 19831.2500n 0 19836.2500n {vdd*1} 23737.5000n {vdd*1} 23742.5000n 0 27643.7500n 0 27648.7500n {vdd*1} 31550.0000n {vdd*1} 31555.0000n 0 35456.2500n 0 35461.2500n {vdd*1} 39362.5000n {vdd*1} 39367.5000n 0)
vqb qb_src 0 pwl(0.0000n {vdd*1} 12018.7500n {vdd*1} 12023.7500n 0 15925.0000n 0 15930.0000n {vdd*1} 19831.2500n {vdd*1} 19836.2500n 0 23737.5000n 0 23742.5000n {vdd*1} 27643.7500n {vdd*1} 27648.7500n 0 31550.0000n 0 31555.0000n {vdd*1} 35456.2500n {vdd*1} 35461.2500n 0 39362.5000n 0 39367.5000n {vdd*1})
rq q_src q 1k
rqb qb_src qb 1k
vvalid valid_src 0 pulse(0 {vdd} 12218.7500n 5n 5n 1463.1250n 3906.25000n)
rvalid valid_src valid 1k

* SWITCH NODE LEVELS THROUGH 1 KOHM
vinput_cm input_cm_src 0 pwl(0 0 10u {vdd*0.5})
rinput_cm input_cm_src input_cm 1k
vvcm vcm_src 0 pwl(0 0 10u {vdd*0.25})
rvcm vcm_src vcm 1k
vrefp refp_src 0 pwl(0 0 10u {vdd*1})
rrefp refp_src refp 1k
* Pad and ESD capacitance of a bonded reference, beside the source's 1 kOhm. Without it the
* only capacitance on these nodes is a few fF of wire, a 5 ps time constant.
cpadrefp refp 0 2p
cpadvcm vcm 0 2p

* DEVICE UNDER TEST
* The phase generator and doublers exactly as the modulator contains them, wire loads included.
* Both share one supply here, so the split of the power between them is not printed.
.include $ROOT/circuit/modulator.sp
xdut clk q qb valid clkc ph1b ph1eb ph2b dacnpb dacnnb dacppb dacpnb vdd_clocking 0 clocking
xwclkc clkc 0 cparasitic c=5f

* SWITCH GATE LOADS
* integrator1 itself, as drawn, since its wiring nearly doubles the load on ph1b and ph2b (the
* integrator bench's gate-load figures). Its inputs sit at the input common mode and its
* references at refp and 0 V. The switches of integrator2 at their sizes, sources and drains at
* vcm.
xint1 input_cm input_cm refp 0 vcm ph1b ph2b dacnpb dacnnb dacppb dacpnb int1p int1n vdd_clocking 0 integrator1
xl_ph1b_i2_0 vcm ph1b vcm 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl_ph1b_i2_1 vcm ph1b vcm 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl_ph1eb_0 vcm ph1eb vcm 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl_ph1eb_1 vcm ph1eb vcm 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl_ph2b_i2_0 vcm ph2b vcm 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl_ph2b_i2_1 vcm ph2b vcm 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl_ph2b_i2_2 vcm ph2b vcm 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xl_ph2b_i2_3 vcm ph2b vcm 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SOLVER
* abstol at 100 pA, 1e-4 of the edge currents. With the default 1 pA some mismatch samples
* stopped with "timestep too small" on clk at a latch or doubler edge. trtol at 25, as in the
* modulator bench, takes a third less CPU time. Against trtol 7 it read the peak 1.2 mV lower at
* fast and 0 C and the boosted level 0.002 lower at slow, with start-up and overlap unchanged.
.option abstol=1e-10 trtol=25

* KLU, since a Newton iterate far out of range can make the PSP model return NaN and stop
* the run with "timestep too small" (the modulator bench has the case).
.option klu

.control
set num_threads=1
save v(clk) v(refp) v(vdd_clocking) i(vclocking) v(ph1b) v(xdut.ph1) v(ph1eb) v(xdut.ph1e) v(ph2b) v(xdut.ph2) v(dacnpb) v(xdut.dacnp) v(dacnnb) v(xdut.dacnn) v(dacppb) v(xdut.dacpp) v(dacpnb) v(xdut.dacpn)
save v(xdut.xdph1.boost) v(xdut.xdph1.pa) v(xdut.xdph1.pb) v(xdut.xdph1e.boost) v(xdut.xdph1e.pa) v(xdut.xdph1e.pb) v(xdut.xdph2.boost) v(xdut.xdph2.pa) v(xdut.xdph2.pb) v(xdut.xddacnp.boost) v(xdut.xddacnp.pa) v(xdut.xddacnp.pb) v(xdut.xddacnn.boost) v(xdut.xddacnn.pa) v(xdut.xddacnn.pb) v(xdut.xddacpp.boost) v(xdut.xddacpp.pa) v(xdut.xddacpp.pb) v(xdut.xddacpn.boost) v(xdut.xddacpn.pa) v(xdut.xddacpn.pb)
tran 40n 54687.5000n

wrdata doubler_waves.txt v(vdd_clocking) v(ph1b) v(ph2b) v(dacppb) v(dacnpb)

let supply = v(vdd_clocking)[length(vdd_clocking)-1]
let half = 0.5*supply
let target = 1.7*supply
let period = 3.90625e-06
let ramp_end = 10e-6
let window = 2.343750e-05
let last4 = 3.906250e-05

* PEAK OF EVERY BOOSTED GATE, AND OF EVERY PUMP NODE FOR THE GATE OXIDE
meas tran peak_ph1b max v(ph1b)
meas tran peak_ph1eb max v(ph1eb)
meas tran peak_ph2b max v(ph2b)
meas tran peak_dacnpb max v(dacnpb)
meas tran peak_dacnnb max v(dacnnb)
meas tran peak_dacppb max v(dacppb)
meas tran peak_dacpnb max v(dacpnb)
let peak_v = peak_ph1b
if peak_ph1eb gt peak_v
  let peak_v = peak_ph1eb
end
if peak_ph2b gt peak_v
  let peak_v = peak_ph2b
end
if peak_dacnpb gt peak_v
  let peak_v = peak_dacnpb
end
if peak_dacnnb gt peak_v
  let peak_v = peak_dacnnb
end
if peak_dacppb gt peak_v
  let peak_v = peak_dacppb
end
if peak_dacpnb gt peak_v
  let peak_v = peak_dacpnb
end
let internal_v = 0
let top = vecmax(v(xdut.xdph1.boost))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xdph1.pa))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xdph1.pb))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xdph1e.boost))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xdph1e.pa))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xdph1e.pb))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xdph2.boost))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xdph2.pa))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xdph2.pb))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xddacnp.boost))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xddacnp.pa))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xddacnp.pb))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xddacnn.boost))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xddacnn.pa))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xddacnn.pb))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xddacpp.boost))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xddacpp.pa))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xddacpp.pb))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xddacpn.boost))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xddacpn.pa))
if top gt internal_v
  let internal_v = top
end
let top = vecmax(v(xdut.xddacpn.pb))
if top gt internal_v
  let internal_v = top
end

* START-UP, FIRST CROSSING OF AN ABSOLUTE 1.7 VDD
* A gate that never crosses keeps its 1 s preset and prints 1000 cycles.
let cross_ph1b = 1
meas tran cross_ph1b when v(ph1b)=target rise=1
let cross_ph1eb = 1
meas tran cross_ph1eb when v(ph1eb)=target rise=1
let cross_ph2b = 1
meas tran cross_ph2b when v(ph2b)=target rise=1
let cross_dacnpb = 1
meas tran cross_dacnpb when v(dacnpb)=target rise=1
let cross_dacnnb = 1
meas tran cross_dacnnb when v(dacnnb)=target rise=1
let cross_dacppb = 1
meas tran cross_dacppb when v(dacppb)=target rise=1
let cross_dacpnb = 1
meas tran cross_dacpnb when v(dacpnb)=target rise=1
let latest = cross_ph1b
if cross_ph1eb gt latest
  let latest = cross_ph1eb
end
if cross_ph2b gt latest
  let latest = cross_ph2b
end
if cross_dacnpb gt latest
  let latest = cross_dacnpb
end
if cross_dacnnb gt latest
  let latest = cross_dacnnb
end
if cross_dacppb gt latest
  let latest = cross_dacppb
end
if cross_dacpnb gt latest
  let latest = cross_dacpnb
end
let startup_cycles = ceil((latest - ramp_end)/period)
if startup_cycles lt 0
  let startup_cycles = 0
end
if startup_cycles gt 1000
  let startup_cycles = 1000
end

* NON-OVERLAP GAPS OF THE LAST TWO CYCLES AT 0.3 V
* Presets give a gap of -1e6 ns when an edge is missing.
let gap_level = 0.3
let p2_fall0 = 0
let p1_rise0 = -1e-3
let p1_fall0 = 0
let p2_rise0 = -1e-3
meas tran p2_fall0 when v(ph2b)=gap_level fall=1 td=46875.0000n
meas tran p1_rise0 when v(ph1b)=gap_level rise=1 td=46875.0000n
meas tran p1_fall0 when v(ph1b)=gap_level fall=1 td=46875.0000n
meas tran p2_rise0 when v(ph2b)=gap_level rise=1 td=46875.0000n
let p2_fall1 = 0
let p1_rise1 = -1e-3
let p1_fall1 = 0
let p2_rise1 = -1e-3
meas tran p2_fall1 when v(ph2b)=gap_level fall=1 td=50781.2500n
meas tran p1_rise1 when v(ph1b)=gap_level rise=1 td=50781.2500n
meas tran p1_fall1 when v(ph1b)=gap_level fall=1 td=50781.2500n
meas tran p2_rise1 when v(ph2b)=gap_level rise=1 td=50781.2500n
let gap_ns = 1e9*(p1_rise0 - p2_fall0)
let gap_next = 1e9*(p2_rise0 - p1_fall0)
if gap_next lt gap_ns
  let gap_ns = gap_next
end
let gap_next = 1e9*(p1_rise1 - p2_fall1)
if gap_next lt gap_ns
  let gap_ns = gap_next
end
let gap_next = 1e9*(p2_rise1 - p1_fall1)
if gap_next lt gap_ns
  let gap_ns = gap_next
end

* LEVEL AT THE END OF EACH HIGH PHASE
* Sampled 3 to 60 ns before each clock edge while the doubler input is high. Each doubler's
* own level covers the last eight cycles (four with the bit toggling, four held), so that
* dacnnb, which stays low once the bit holds 0, is seen firing. A doubler never sampled high
* prints 0.
let place = time - period*floor(time/period)
let near_fall = (place gt 0.5*period-60e-9) & (place lt 0.5*period-3e-9)
let near_rise = (place gt period-60e-9) & (place lt period-3e-9)
let sample = (near_fall | near_rise) & (time gt window)
let tail = time gt last4
let level_ph1b = vecmin(v(ph1b) + 10*(1 - (sample & (v(xdut.ph1) gt half))))/supply
if level_ph1b gt 5
  let level_ph1b = 0
end
let level_ph1eb = vecmin(v(ph1eb) + 10*(1 - (sample & (v(xdut.ph1e) gt half))))/supply
if level_ph1eb gt 5
  let level_ph1eb = 0
end
let level_ph2b = vecmin(v(ph2b) + 10*(1 - (sample & (v(xdut.ph2) gt half))))/supply
if level_ph2b gt 5
  let level_ph2b = 0
end
let level_dacnpb = vecmin(v(dacnpb) + 10*(1 - (sample & (v(xdut.dacnp) gt half))))/supply
if level_dacnpb gt 5
  let level_dacnpb = 0
end
let level_dacnnb = vecmin(v(dacnnb) + 10*(1 - (sample & (v(xdut.dacnn) gt half))))/supply
if level_dacnnb gt 5
  let level_dacnnb = 0
end
let level_dacppb = vecmin(v(dacppb) + 10*(1 - (sample & (v(xdut.dacpp) gt half))))/supply
if level_dacppb gt 5
  let level_dacppb = 0
end
let level_dacpnb = vecmin(v(dacpnb) + 10*(1 - (sample & (v(xdut.dacpn) gt half))))/supply
if level_dacpnb gt 5
  let level_dacpnb = 0
end

* boost_ratio takes the last four cycles, and dacnnb from its own window
let boost_ratio = level_dacnnb
let last_ph1b = vecmin(v(ph1b) + 10*(1 - (sample & tail & (v(xdut.ph1) gt half))))/supply
if last_ph1b gt 5
  let last_ph1b = 0
end
if last_ph1b lt boost_ratio
  let boost_ratio = last_ph1b
end
let last_ph1eb = vecmin(v(ph1eb) + 10*(1 - (sample & tail & (v(xdut.ph1e) gt half))))/supply
if last_ph1eb gt 5
  let last_ph1eb = 0
end
if last_ph1eb lt boost_ratio
  let boost_ratio = last_ph1eb
end
let last_ph2b = vecmin(v(ph2b) + 10*(1 - (sample & tail & (v(xdut.ph2) gt half))))/supply
if last_ph2b gt 5
  let last_ph2b = 0
end
if last_ph2b lt boost_ratio
  let boost_ratio = last_ph2b
end
let last_dacnpb = vecmin(v(dacnpb) + 10*(1 - (sample & tail & (v(xdut.dacnp) gt half))))/supply
if last_dacnpb gt 5
  let last_dacnpb = 0
end
if last_dacnpb lt boost_ratio
  let boost_ratio = last_dacnpb
end
let last_dacppb = vecmin(v(dacppb) + 10*(1 - (sample & tail & (v(xdut.dacpp) gt half))))/supply
if last_dacppb gt 5
  let last_dacppb = 0
end
if last_dacppb lt boost_ratio
  let boost_ratio = last_dacppb
end
let last_dacpnb = vecmin(v(dacpnb) + 10*(1 - (sample & tail & (v(xdut.dacpn) gt half))))/supply
if last_dacpnb gt 5
  let last_dacpnb = 0
end
if last_dacpnb lt boost_ratio
  let boost_ratio = last_dacpnb
end

* BREAK BEFORE MAKE
* A side counts when its refp PMOS (gate below vdd - 0.3 V) and its refn NMOS (gate above 0.3 V)
* are on at the same time point anywhere in the run.
let p_side = vecmax((v(dacppb) lt supply-0.3) & (v(dacnpb) gt 0.3))
let n_side = vecmax((v(dacpnb) lt supply-0.3) & (v(dacnnb) gt 0.3))
let shorted_sides = p_side + n_side

* DAC SWITCHES AGAINST PHASE 2
* Time during which ph2b is above 0.3 V while any DAC switch is on, after the ramp, and the
* lowest refp PMOS gate while ph2b is up, against refp.
let dac_on = (v(dacnpb) gt 0.3) | (v(dacnnb) gt 0.3) | (v(dacppb) lt v(refp)-0.3) | (v(dacpnb) lt v(refp)-0.3)
let overlap = (v(ph2b) gt 0.3) & dac_on & (time gt window)
let overlap_s = 1
meas tran overlap_s integ overlap
let dac_overlap_ns = 1e9*overlap_s
let stacking = (v(ph2b) gt 0.3) & (time gt window)
let refp_gate_margin_v = vecmin(v(dacppb) - v(refp) + 10*(1 - stacking))
let other = vecmin(v(dacpnb) - v(refp) + 10*(1 - stacking))
if other lt refp_gate_margin_v
  let refp_gate_margin_v = other
end

* POWER OVER THE LAST FOUR CYCLES
meas tran clocking_current avg i(vclocking) from=last4
let clocking_nw = -1e9*supply*clocking_current

print boost_ratio peak_v startup_cycles gap_ns internal_v shorted_sides dac_overlap_ns refp_gate_margin_v clocking_nw
print level_ph1b level_ph1eb level_ph2b level_dacnpb level_dacnnb level_dacppb level_dacpnb
.endc
.end
