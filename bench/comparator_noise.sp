comparator input-referred noise at the summing input, from .noise

* SUPPLY
vsup vdd 0 {vdd}
vgnd vss 0 0

* CLOCK
* High for the noise analysis, so that both tails conduct and the resets are off. The transient
* that times the integration window turns it into one phase-1 pulse from 1 us.
vclock clksrc 0 {vdd}
rclock clksrc clk 1k

* INPUTS
* Both integrators 20 mV above vcm, as in the modulator, and v2 1 mV apart for the transient.
* The pins are driven straight from sources, so that the noise is referred to the comparator's
* own pins and the kT/C of C1 and C2, which the loop adds apart, stays out.
vin2p in2p 0 dc {vdd/4+0.0205} ac 1
vin2n in2n 0 dc {vdd/4+0.0195}
vin1p in1p 0 dc {vdd/4+0.02}
vin1n in1n 0 dc {vdd/4+0.02}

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

* PREAMPLIFIER OUTPUT HOLD
* With the clock high the preamplifier outputs would charge to vdd at DC. For the noise analysis
* they are held at 0.15 V, half way to the latch's NMOS threshold, and the difference of the
* currents into the hold sources is the output. The resistors carry no noise of their own, and
* are opened for the transient.
rholdp xdut.ap holdp 1 noisy=0
rholdn xdut.an holdn 1 noisy=0
vholdp holdp 0 0.15
vholdn holdn 0 0.15
hsensep sensep 0 vholdp 1
hsensen sensen 0 vholdn 1

.ic v(q)=0 v(qb)={vdd}
.option abstol=1e-12
.csparam vsupply = {vdd}

.control
set num_threads=1

* INPUT-REFERRED DENSITY
noise v(sensep,sensen) vin2p dec 20 1k 10g
setplot noise1
wrdata comparator_noise_spectrum.txt inoise_spectrum
* the 81st point is 10 MHz
let density_nv = 1e9*inoise_spectrum[80]

* INTEGRATION WINDOW
* From the clock's rising edge to the first latch output falling through 0.9 vdd, where the
* latch takes over from the preamplifier.
setplot const
alter rholdp = 1e15
alter rholdn = 1e15
alter @vclock[pulse] = [ 0 $&vsupply 1u 5n 5n 1.94813u 3.90625u ]
tran 0.1n 1.5u
* A measure that finds nothing leaves a negative window, which the script refuses.
let clock_s = 1
let setb_s = -1
let resetb_s = -1
meas tran clock_s when v(clk)=vsupply/2 rise=1
meas tran setb_s when v(xdut.setb)=0.9*vsupply fall=1
meas tran resetb_s when v(xdut.resetb)=0.9*vsupply fall=1
let window_s = setb_s - clock_s
if resetb_s < setb_s
  let window_s = resetb_s - clock_s
end

* scripts/window_noise.py weights the density with |sinc(pi f T)|^2 for the window T.
let window_ns = 1e9*window_s
let density_nv = noise1.density_nv
print window_ns density_nv
.endc

.end
