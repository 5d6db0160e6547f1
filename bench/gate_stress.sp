gate stress of the boosted devices, phases, doublers and both integrators at +-0.5 full scale

* SUPPLY AND REFERENCES, 0 TO FULL IN 10 US
vsupply vdd 0 pwl(0 0 10u {vdd})
vrefp refp_src 0 pwl(0 0 10u {vdd})
vrefn refn_src 0 0
vvcm vcm_src 0 pwl(0 0 10u {vdd/4})
rrefp refp_src refp 1k
rrefn refn_src refn 1k
rvcm vcm_src vcm 1k
* Pad and ESD capacitance of a bonded reference, beside the source's 1 kOhm. Without it the
* only capacitance on these nodes is a few fF of wire, a 5 ps time constant.
cpadrefp refp 0 2p
cpadrefn refn 0 2p
cpadvcm vcm 0 2p

* CLOCK, BIT AND INPUT
* The clock follows the supply ramp for three cycles. The input sits at -0.5 full scale with a
* bit density of 0.25, then at +0.5 with 0.75, as the loop gives there. valid rises 500 ns into
* phase 1 and falls with clk. Written by bench/sources.py (python3 bench/sources.py gate_stress).
vclk_ramp clk_src clk_mid pwl(0.0000n 0 5.0000n {vdd*0.000500} 1953.1250n {vdd*0.195312} 1958.1250n 0 3906.2500n 0 3911.2500n {vdd*0.391125} 5859.3750n {vdd*0.585938} 5864.3750n 0 7812.5000n 0 7817.5000n {vdd*0.781750} 9765.6250n {vdd*0.976562} 9770.6250n 0 11718.7500n 0)
vclk_run clk_mid 0 pulse(0 {vdd} 11718.7500n 5n 5n 1948.1250n 3906.25000n)
rclk clk_src clk 1k
vq q_src 0 pwl(0.0000n 0 15925.0000n 0 15930.0000n {vdd*1} 19831.2500n {vdd*1} 19836.2500n 0 31550.0000n 0 31555.0000n {vdd*1} 35456.2500n {vdd*1} 35461.2500n 0 43268.7500n 0 43273.7500n {vdd*1} 47175.0000n {vdd*1} 47180.0000n 0 51081.2500n 0 51086.2500n {vdd*1} 62800.0000n {vdd*1} 62805.0000n 0 66706.2500n 0 66711.2500n {vdd*1})
vqb qb_src 0 pwl(0.0000n {vdd*1} 15925.0000n {vdd*1} 15930.0000n 0 19831.2500n 0 19836.2500n {vdd*1} 31550.0000n {vdd*1} 31555.0000n 0 35456.2500n 0 35461.2500n {vdd*1} 43268.7500n {vdd*1} 43273.7500n 0 47175.0000n 0 47180.0000n {vdd*1} 51081.2500n {vdd*1} 51086.2500n 0 62800.0000n 0 62805.0000n {vdd*1} 66706.2500n {vdd*1} 66711.2500n 0)
rq q_src q 1k
rqb qb_src qb 1k
vvalid valid_src 0 pulse(0 {vdd} 12218.7500n 5n 5n 1463.1250n 3906.25000n)
rvalid valid_src valid 1k
vinp inp_src 0 pwl(0 0 10u {vdd*0.25} 42968.7500n {vdd*0.25} 42973.7500n {vdd*0.75})
vinn inn_src 0 pwl(0 0 10u {vdd*0.75} 42968.7500n {vdd*0.75} 42973.7500n {vdd*0.25})
rinp inp_src inp 10k
rinn inn_src inn 10k

* DEVICES UNDER TEST
* Phases, doublers and both integrators as the modulator contains them. The comparator inputs
* are represented by 5 fF each, its clock input by its wire.
.include $ROOT/circuit/modulator.sp
xclk clk q qb valid clkc ph1b ph1eb ph2b dacnpb dacnnb dacppb dacpnb vdd 0 clocking
xint1 inp inn refp refn vcm ph1b ph2b dacnpb dacnnb dacppb dacpnb v1p v1n vdd 0 integrator1
xint2 v1p v1n vcm ph1b ph1eb ph2b v2p v2n 0 integrator2

* WIRE LOADS
xwinp inp 0 cparasitic c=5f
xwinn inn 0 cparasitic c=5f
xwrefp refp 0 cparasitic c=5f
xwrefn refn 0 cparasitic c=5f
xwvcm vcm 0 cparasitic c=5f
xwclkc clkc 0 cparasitic c=10f
xwv1p v1p 0 cparasitic c=10f
xwv1n v1n 0 cparasitic c=10f
xwv2p v2p 0 cparasitic c=10f
xwv2n v2n 0 cparasitic c=10f

* START
* The integrator outputs have no DC path. Bench switches hold them at vcm's final value until
* the clock runs at full swing, then open with their gates at -0.3 V. .ic would not do, because
* C1's inner nodes have other names in the extracted netlist and start at 0 V under uic.
vstart start 0 {vdd/4}
vhold hold_src 0 pwl(0 1.2 11.6u 1.2 11.605u -0.3)
rhold hold_src hold 1k
xhold1p start hold v1p 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold1n start hold v1n 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold2p start hold v2p 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold2n start hold v2n 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.option abstol=1e-10

* KLU, since a Newton iterate far out of range can make the PSP model return NaN and stop
* the run with "timestep too small" (the modulator bench has the case).
.option klu

.control
set num_threads=1
tran 20n 74.21875u uic
write gate_stress.raw
listing expand > gate_stress_listing.txt

* STACK MIDDLE NODES
* Lowest voltage after the supply ramp, both sides.
let after = time gt 11.7e-6
let middle_p = vecmin(v(xint1.sap_t) + 10*(1 - after))
let middle_n = vecmin(v(xint1.san_t) + 10*(1 - after))
let middle_min_mv = 1e3*middle_p
if middle_n lt middle_p
  let middle_min_mv = 1e3*middle_n
end
print middle_min_mv
.endc
.end
