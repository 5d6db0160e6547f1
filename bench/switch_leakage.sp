switch leakage: every booster-driven switch of integrator1 held off by its doubler, in the orientation it meets

* Device sizes follow circuit/integrator1.sp. The p and n sides use identical devices, so one
* side is shown, with both off orientations of each switch where the worse one is not obvious.
.param win=0.6u wrefn=0.3u wrefp=0.5u wstack=0.5u wk=0.15u

* SUPPLY AND NODES
* Input extremes are vdd/2 +- vdd/4. Plates are taken over 0 to vdd, the range they hold
* while a switch is off for a long time.
vdd vdd 0 {vdd}
vhi hi_src 0 {3*vdd/4}
vlo lo_src 0 {vdd/4}
vtop top_src 0 {vdd}
vbot bot_src 0 0
vcm vcm_src 0 {vdd/4}
rhi hi_src hi 10k
rlo lo_src lo 10k
rtop top_src top 1k
rbot bot_src bot 1k
rcm vcm_src vcm 1k

* STACK MIDDLE NODE
* The stack switches close together, so the middle node stays near (vcm + v1)/2 and never goes
* below ground (middle_min_mv of the gate stress bench). The cases with a plate at 0 V bound it.

* GATES
* Each switch is held off by the doubler that drives it in the modulator, at the pump size set
* in circuit/modulator.sp: the NMOS gates by a doubler whose input is low, the refp PMOS gate
* by one whose input is high, refreshed by the 256 kHz clock.
.include $ROOT/circuit/modulator.sp
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 1948.125n 3906.25n)
rclk clk_src clk 1k
xdph1 0 gin clk vdd 0 doubler cpump={cpump_ph1}
xddacn 0 grefn clk vdd 0 doubler cpump={cpump_dac}
xddacp vdd grefp clk vdd 0 doubler cpump={cpump_dac} lprecharge={lprecharge_refp}
* The refp doubler is held with its input high for the whole run, as dacpnb is while the bit
* stays at one, and carries its full load: the other side's refp switch and the wire.
xlrefp refp_far grefp refp_far vdd sg13_lv_pmos w={wrefp} l=0.13u ng=1 as={wrefp*0.34u} ad={wrefp*0.34u} ps={2*(wrefp+0.34u)} pd={2*(wrefp+0.34u)}
xwgrefp grefp 0 cparasitic c=10f
vrefp_far refp_far 0 {vdd}
xdph2 0 gstack clk vdd 0 doubler cpump={cpump_ph2}

* INPUT SWITCH, HIGH INPUT AGAINST A PLATE AT 0
vain1 hi ain1 0
vpin1 bot pin1 0
xmin1 pin1 gin ain1 0 sg13_lv_nmos w={win} l=0.13u ng=1 as={win*0.34u} ad={win*0.34u} ps={2*(win+0.34u)} pd={2*(win+0.34u)}

* INPUT SWITCH, LOW INPUT AGAINST A PLATE AT VDD
vain2 lo ain2 0
vpin2 top pin2 0
xmin2 pin2 gin ain2 0 sg13_lv_nmos w={win} l=0.13u ng=1 as={win*0.34u} ad={win*0.34u} ps={2*(win+0.34u)} pd={2*(win+0.34u)}

* REFN SWITCH, PLATE AT VDD
varn bot arn 0
vprn top prn 0
xmrn prn grefn arn 0 sg13_lv_nmos w={wrefn} l=0.13u ng=1 as={wrefn*0.34u} ad={wrefn*0.34u} ps={2*(wrefn+0.34u)} pd={2*(wrefn+0.34u)}

* REFP SWITCH, PLATE AT 0
varp top arp 0
vprp bot prp 0
xmrp prp grefp arp vdd sg13_lv_pmos w={wrefp} l=0.13u ng=1 as={wrefp*0.34u} ad={wrefp*0.34u} ps={2*(wrefp+0.34u)} pd={2*(wrefp+0.34u)}

* VCM STACK SWITCH, PLATE AT REFN
vav1 vcm av1 0
vpv1 bot pv1 0
xmv1 pv1 gstack av1 0 sg13_lv_nmos w={wstack} l=0.13u ng=1 as={wstack*0.34u} ad={wstack*0.34u} ps={2*(wstack+0.34u)} pd={2*(wstack+0.34u)}

* VCM STACK SWITCH, PLATE AT REFP
vav2 vcm av2 0
vpv2 top pv2 0
xmv2 pv2 gstack av2 0 sg13_lv_nmos w={wstack} l=0.13u ng=1 as={wstack*0.34u} ad={wstack*0.34u} ps={2*(wstack+0.34u)} pd={2*(wstack+0.34u)}

* MIDDLE STACK SWITCH, HIGH INPUT PLATE AGAINST A REF PLATE AT REFN
vam1 hi am1 0
vpm1 bot pm1 0
xmm1 pm1 gstack am1 0 sg13_lv_nmos w={wstack} l=0.13u ng=1 as={wstack*0.34u} ad={wstack*0.34u} ps={2*(wstack+0.34u)} pd={2*(wstack+0.34u)}

* MIDDLE STACK SWITCH, LOW INPUT PLATE AGAINST A REF PLATE AT REFP
vam2 lo am2 0
vpm2 top pm2 0
xmm2 pm2 gstack am2 0 sg13_lv_nmos w={wstack} l=0.13u ng=1 as={wstack*0.34u} ad={wstack*0.34u} ps={2*(wstack+0.34u)} pd={2*(wstack+0.34u)}

* OUTPUT STACK SWITCH, HIGH INPUT PLATE AGAINST C1 AT 0
vao1 hi ao1 0
vpo1 bot po1 0
xmo1 po1 gstack ao1 0 sg13_lv_nmos w={wstack} l=0.13u ng=1 as={wstack*0.34u} ad={wstack*0.34u} ps={2*(wstack+0.34u)} pd={2*(wstack+0.34u)}

* OUTPUT STACK SWITCH, LOW INPUT PLATE AGAINST C1 AT VDD
vao2 lo ao2 0
vpo2 top po2 0
xmo2 po2 gstack ao2 0 sg13_lv_nmos w={wstack} l=0.13u ng=1 as={wstack*0.34u} ad={wstack*0.34u} ps={2*(wstack+0.34u)} pd={2*(wstack+0.34u)}

* K PRECHARGE SWITCH, K AT C1'S TOP LEVEL AGAINST THE OTHER A PLATE AT VCM
* In phase 2 k_p sits at outp and san_b at vcm. The drawn finger is widened to 0.3 um at its
* contacts, hence the junction areas.
vak1 vcm ak1 0
vpk1 top pk1 0
xmk1 pk1 gin ak1 0 sg13_lv_nmos w={wk} l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u

* K PRECHARGE SWITCH, K AT C1'S BOTTOM LEVEL AGAINST VCM
vak2 vcm ak2 0
vpk2 bot pk2 0
xmk2 pk2 gin ak2 0 sg13_lv_nmos w={wk} l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u

* K OUTPUT SWITCH, K AT REFP AGAINST C1 AT 0
vak3 top ak3 0
vpk3 bot pk3 0
xmk3 pk3 gstack ak3 0 sg13_lv_nmos w={wk} l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u

* K OUTPUT SWITCH, K AT REFN AGAINST C1 AT VDD
vak4 bot ak4 0
vpk4 top pk4 0
xmk4 pk4 gstack ak4 0 sg13_lv_nmos w={wk} l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u

* KLU, since a Newton iterate far out of range can make the PSP model return NaN and stop
* the run with "timestep too small" (the modulator bench has the case).
.option klu

.control
set num_threads=1
* 40 clock cycles
tran 10n 156.25u
let last = length(time) - 1

* Each switch is read at its driving node and at its plate, and the larger is kept, since the
* plate side also carries the junction leakage.
let leak = vector(28)
let leak[0] = abs(i(vain1)[last])
let leak[1] = abs(i(vpin1)[last])
let leak[2] = abs(i(vain2)[last])
let leak[3] = abs(i(vpin2)[last])
let leak[4] = abs(i(varn)[last])
let leak[5] = abs(i(vprn)[last])
let leak[6] = abs(i(varp)[last])
let leak[7] = abs(i(vprp)[last])
let leak[8] = abs(i(vav1)[last])
let leak[9] = abs(i(vpv1)[last])
let leak[10] = abs(i(vav2)[last])
let leak[11] = abs(i(vpv2)[last])
let leak[12] = abs(i(vam1)[last])
let leak[13] = abs(i(vpm1)[last])
let leak[14] = abs(i(vam2)[last])
let leak[15] = abs(i(vpm2)[last])
let leak[16] = abs(i(vao1)[last])
let leak[17] = abs(i(vpo1)[last])
let leak[18] = abs(i(vao2)[last])
let leak[19] = abs(i(vpo2)[last])
let leak[20] = abs(i(vak1)[last])
let leak[21] = abs(i(vpk1)[last])
let leak[22] = abs(i(vak2)[last])
let leak[23] = abs(i(vpk2)[last])
let leak[24] = abs(i(vak3)[last])
let leak[25] = abs(i(vpk3)[last])
let leak[26] = abs(i(vak4)[last])
let leak[27] = abs(i(vpk4)[last])
let leak = 1e9*leak
let part = leak[0,3]
let input_na = vecmax(part)
let part = leak[4,5]
let refn_na = vecmax(part)
let part = leak[6,7]
let refp_na = vecmax(part)
let part = leak[8,11]
let stack_vcm_na = vecmax(part)
let part = leak[12,15]
let stack_middle_na = vecmax(part)
let part = leak[16,19]
let stack_out_na = vecmax(part)
let part = leak[20,23]
let k_precharge_na = vecmax(part)
let part = leak[24,27]
let k_out_na = vecmax(part)
let part = leak[0,27]
let leak_na = vecmax(part)
if time[last] lt 156.24e-6
  let leak_na = 1e6
end
let gate_nmos_v = v(gin)[last]
if v(grefn)[last] gt gate_nmos_v
  let gate_nmos_v = v(grefn)[last]
end
if v(gstack)[last] gt gate_nmos_v
  let gate_nmos_v = v(gstack)[last]
end
let gate_pmos_v = v(grefp)[last]

* HELD REFP GATE
* Lowest level of the held gate in the fifth and in the last cycle, against vdd. A measure that
* finds nothing leaves 0 V, which fails the row.
let supply = v(vdd)[last]
let held_fifth_v = 0
let held_last_v = 0
meas tran held_fifth_v min v(grefp) from=15.625u to=19.53125u
meas tran held_last_v min v(grefp) from=152.34375u to=156.25u
let held_ratio = held_last_v/supply
let held_droop_mv = 1e3*(held_fifth_v - held_last_v)
print input_na refn_na refp_na stack_vcm_na stack_middle_na stack_out_na k_precharge_na k_out_na leak_na gate_nmos_v gate_pmos_v
print held_ratio held_droop_mv
.endc

.end
