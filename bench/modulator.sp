* Bazel modulator at a DC input of +0.25 full scale
* The title line is a comment because scripts/modulator_bench.py includes this deck, and ngspice
* reads the first line of an included file as a card.
.include $ROOT/circuit/modulator.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* Both supplies ramp over 10 us before the clock starts, so every latch and pump starts from a
* defined state. Without the ramp, a run at slow with trtol 15 stopped with "timestep too small"
* on refp within the first microsecond.
vdd vdd 0 pwl(0 0 10u {vdd})
vlogic vdd_logic 0 pwl(0 0 10u {vdd_logic})

* REFERENCES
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

* INPUT, +0.25 FULL SCALE AT A vdd/2 COMMON MODE
.param dc = 0.25
vinp inp_src 0 pwl(0 0 10u {(0.5 + dc/2)*vdd})
vinn inn_src 0 pwl(0 0 10u {(0.5 - dc/2)*vdd})
rinp inp_src inp 10k
rinn inn_src inn 10k

* CLOCK, 256 KHZ
* First rising edge at 10 us, then 8 settling and 256 counted cycles. A deck that includes this
* one can count fewer cycles with a later .param count.
.param settle = 8 count = 256
.csparam counted_from = {10u + settle*3.90625u}
.csparam run_end = {10u + (settle + count)*3.90625u}
vclk clk_src 0 pulse(0 {vdd} 10u 5n 5n 1948.125n 3906.25n)
rclk clk_src clk 1k

xdut inp inn refp refn vcm clk bit clk_logic vdd vdd_logic 0 modulator

* DECIMATOR INPUTS
* One sg13g2_inv_1 on each shifter output stands in for a flip-flop pin of the decimator. Its
* input (2.9 fF in the kit's Liberty) matches the clock pin of sg13g2_dfrbp_1 (2.8 fF) and
* exceeds its D pin (1.5 fF), at 2 devices instead of 30.
* They have a supply of their own, so that their draw stays out of the modulator's power.
vdecimator vdd_decimator 0 pwl(0 0 10u {vdd_logic})
xbitload bitn bit vdd_decimator 0 sg13g2_inv_1
xclkload clkn clk_logic vdd_decimator 0 sg13g2_inv_1

* START
* Bench switches hold C1 and C2 at the loop's equilibrium until the clock starts, then open with
* their gates at -0.3 V. Common modes 17 and 21 mV above vcm, within 8 mV of where the corners
* settle with integrator1 drawn, and differential states of +5 and +4 mV, the loop's mean. A common mode started at vcm
* is still rising after 64 cycles. By the loop equations a start within 50 mV of equilibrium
* counts within one of the long-run density after 4 cycles, and the doublers reach their level
* in 2, so 8 settling cycles are left out. Switches rather than .ic set the state, because C1's
* inner nodes have other names in the extracted netlist and would start at 0 V under uic.
.param cm1_start = 0.017 cm2_start = 0.021 v1_start = 0.005 v2_start = 0.004
vstart1p start1p 0 {vdd/4 + cm1_start + v1_start/2}
vstart1n start1n 0 {vdd/4 + cm1_start - v1_start/2}
vstart2p start2p 0 {vdd/4 + cm2_start + v2_start/2}
vstart2n start2n 0 {vdd/4 + cm2_start - v2_start/2}
vhold hold_src 0 pwl(0 1.2 9.9u 1.2 9.905u -0.3)
rhold hold_src hold 1k
xhold1p start1p hold xdut.v1p 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold1n start1n hold xdut.v1n 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold2p start2p hold xdut.v2p 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold2n start2n hold xdut.v2n 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SOLVER
* KLU, trtol 15 and a 1 TOhm shunt on every node. A Newton iterate far outside the physical
* range can make the kit's PSP model take the square root of a negative number, after which every
* iterate is NaN and the run stops with "timestep too small" on the first free node (refp). Which
* edge meets such an iterate moves with every setting: at slow, KLU with trtol 25 stopped two
* decks, trtol 15 alone one of them, and the three together ran both through. trtol 15 gives the
* density and rms of v1 of trtol 7 at 0.8 times its Newton iterations, where trtol 25 read the
* rms of v1 11 to 18% high. The shunt draws under 1 pA from any node. Looser settings (trtol 40,
* chgtol 0.2 pC, vntol 10 uV, abstol 100 pA, a 1 us step limit) each stopped some run.
.option trtol=15 rshunt=1e12
.option klu

.control
set num_threads=1
save v(clk) v(xdut.q) v(xdut.valid) v(vdd) v(refp_src) v(vcm_src) v(vdd_logic) v(vcm)
+ v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
+ i(vdd) i(vrefp) i(vrefn) i(vvcm) i(vlogic)
tran 10n $&run_end 0 50n uic

* SECOND ATTEMPT
* A run that meets a NaN iterate stops short of run_end. It is run again once at the default
* trtol, which takes other iterates, and the log says so. A second stop fails the measures below.
let reached = time[length(time) - 1]
if reached lt run_end - 1e-9
  echo "solver_retry: stopped at $&reached s, run again with trtol 7"
  destroy all
  option trtol=7
  tran 10n $&run_end 0 50n uic
end

* BITSTREAM
* Settling and counted cycles, read by scripts/modulator_bench.py.
wrdata modulator_waves.txt v(clk) v(xdut.q) v(xdut.valid)
wrdata modulator_states.txt v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(vcm)

* POWER OVER THE COUNTED CYCLES
* Each source's voltage times the current it delivers. refn sits at 0 V and adds nothing. The
* total includes the level shifters' draw from the 1.2 V supply.
let p_vdd = -v(vdd)*i(vdd)
let p_refp = -v(refp_src)*i(vrefp)
let p_vcm = -v(vcm_src)*i(vvcm)
let p_logic = -v(vdd_logic)*i(vlogic)
* Presets of 1 W fail the power row if a measure finds nothing.
let analog_w = 1
let refp_w = 1
let vcm_w = 1
let logic_w = 1
meas tran analog_w avg p_vdd from=$&counted_from to=$&run_end
meas tran refp_w avg p_refp from=$&counted_from to=$&run_end
meas tran vcm_w avg p_vcm from=$&counted_from to=$&run_end
meas tran logic_w avg p_logic from=$&counted_from to=$&run_end
let power_uw = 1e6*(analog_w + refp_w + vcm_w + logic_w)
let power_vdd_uw = 1e6*analog_w
let power_refp_uw = 1e6*refp_w
let power_vcm_uw = 1e6*vcm_w
let power_logic_uw = 1e6*logic_w

* COMMON MODES
* Mean over the counted cycles, against the vcm the blocks see.
let cm1 = 0.5*(v(xdut.v1p) + v(xdut.v1n)) - v(vcm)
let cm2 = 0.5*(v(xdut.v2p) + v(xdut.v2n)) - v(vcm)
let cm1_v = 1
let cm2_v = 1
meas tran cm1_v avg cm1 from=$&counted_from to=$&run_end
meas tran cm2_v avg cm2 from=$&counted_from to=$&run_end
let cm1_mv = 1e3*cm1_v
let cm2_mv = 1e3*cm2_v
let cm_split_mv = cm1_mv - cm2_mv

* RIPPLE OF THE FIRST INTEGRATOR
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v1_rms_v = 1
meas tran v1_rms_v rms v1 from=$&counted_from to=$&run_end
let v1_rms_mv = 1e3*v1_rms_v

print power_uw power_vdd_uw power_refp_uw power_vcm_uw power_logic_uw cm1_mv cm2_mv cm_split_mv v1_rms_mv

* RUN TIME
* scripts/run_time.py reads these lines from the log.
rusage all
.endc
.end
