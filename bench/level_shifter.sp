level shifter into a decimator flip-flop clock input
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* INPUT, 0 TO VDD THROUGH 1 KOHM
vpulse drive 0 pulse(0 {vdd} 200n 5n 5n 1.2u 2.4u)
rdrive drive in 1k

xdut in out vdd vdd_logic 0 level_shifter
xwire out 0 cparasitic c=5f

* DECIMATOR FLIP-FLOP, CLOCK PIN AS THE LOAD
vreset reset_b 0 {vdd_logic}
xload q q_n out d reset_b vdd_logic 0 sg13g2_dfrbp_1
rd d 0 1meg

* KLU, since a Newton iterate far out of range can make the PSP model return NaN and stop
* the run with "timestep too small" (the modulator bench has the case).
.option klu

.control
set num_threads=1
save v(in) v(out) v(vdd) v(vdd_logic) i(vlogic) i(vsup)
tran 0.2n 5u

let half_in = 0.5*v(vdd)[0]
let half_out = 0.5*v(vdd_logic)[0]

* second pulse, sentinels first because a failed meas keeps the old value
let rise_s = 1
let fall_s = 1
meas tran rise_s trig v(in) val=half_in rise=2 targ v(out) val=half_out rise=2
meas tran fall_s trig v(in) val=half_in fall=2 targ v(out) val=half_out fall=2

* full swing and quiet supply in both states
meas tran out_high find v(out) at=3.4u
meas tran out_low find v(out) at=4.6u
meas tran logic_high avg i(vlogic) from=3.3u to=3.5u
meas tran logic_low avg i(vlogic) from=4.5u to=4.7u

let delay_ns = 1e9*vecmax(rise_s)
if fall_s > rise_s
  let delay_ns = 1e9*fall_s
end
if out_high < 0.9*v(vdd_logic)[0]
  let delay_ns = 1e6
end
if out_low > 0.1*v(vdd_logic)[0]
  let delay_ns = 1e6
end
* supply power at the bench rate (2.4 us period), flip-flop clock pin included
meas tran vdd_current avg i(vsup) from=2.6u to=5u
meas tran logic_current avg i(vlogic) from=2.6u to=5u
let power_nw = -1e9*(vdd_current*v(vdd)[0] + logic_current*v(vdd_logic)[0])
let rise_ns = 1e9*rise_s
let fall_ns = 1e9*fall_s
let static_high_na = -1e9*logic_high
let static_low_na = -1e9*logic_low
print delay_ns rise_ns fall_ns static_high_na static_low_na power_nw
.endc
.end
