* Stand-in for the modulator bench, with its input sources, run length and printed figures
.param dc = 0.25
vdd vdd 0 pwl(0 0 10u {vdd})
vinp inp_src 0 pwl(0 0 10u {(0.5 + dc/2)*vdd})
vinn inn_src 0 pwl(0 0 10u {(0.5 - dc/2)*vdd})
rinp inp_src 0 10k
rinn inn_src 0 10k
* 0.6 uW from vdd at 0.6 V
rload vdd 0 600k

.param settle = 2 count = 4
.csparam counted_from = {10u + settle*3.90625u}
.csparam run_end = {10u + (settle + count)*3.90625u}

.control
set num_threads=1
tran 100n $&run_end 0 100n
let p_vdd = -v(vdd)*i(vdd)
meas tran analog_w avg p_vdd from=$&counted_from to=$&run_end
meas tran refp_w avg p_vdd from=$&counted_from to=$&run_end
meas tran vcm_w avg p_vdd from=$&counted_from to=$&run_end
meas tran logic_w avg p_vdd from=$&counted_from to=$&run_end
meas tran cm1_v avg v(inp_src) from=$&counted_from to=$&run_end
meas tran cm2_v avg v(inn_src) from=$&counted_from to=$&run_end
meas tran v1_rms_v rms v(inp_src) from=$&counted_from to=$&run_end
let power_uw = 1e6*analog_w
let power_vdd_uw = 1e6*analog_w
let power_refp_uw = 0
let power_vcm_uw = 0
let power_logic_uw = 0
let cm1_mv = 1e3*cm1_v
let cm2_mv = 1e3*cm2_v
let cm_split_mv = cm1_mv - cm2_mv
let v1_rms_mv = 1e3*v1_rms_v
print power_uw power_vdd_uw power_refp_uw power_vcm_uw power_logic_uw cm1_mv cm2_mv cm_split_mv v1_rms_mv
rusage all
.endc
.end
