integrator testbench: first and second integrator at a DC input, fixed bit pattern

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_src 0 {vdd}
vrefn refn_src 0 0
vvcm vcm_src 0 {vdd/4}
rrefp refp_src refp 1k
rrefn refn_src refn 1k
rvcm vcm_src vcm 1k
* Pad and ESD capacitance of a bonded reference, beside the source's 1 kOhm. Without it the
* only capacitance on these nodes is a few fF of wire, a 5 ps time constant.
cpadrefp refp 0 2p
cpadrefn refn 0 2p
cpadvcm vcm 0 2p

* INPUT, +0.25 FULL SCALE
vinp inp_src 0 {vdd/2 + vdd/8}
vinn inn_src 0 {vdd/2 - vdd/8}
rinp inp_src inp 10k
rinn inn_src inn 10k

* BOOSTED PHASES
* Stand-ins for the doublers, with the slow-corner gaps: ph1 from 300 ns, ph1e falls at T/2,
* ph1 50 ns later, ph2 from 300 ns after that until the next clock edge.
vph1 ph1_src 0 pulse(0 {2*vdd} 300n 5n 5n 1698.125n 3906.25n)
vph1e ph1e_src 0 pulse(0 {2*vdd} 300n 5n 5n 1648.125n 3906.25n)
vph2 ph2_src 0 pulse({2*vdd} 0 0 5n 5n 2298.125n 3906.25n)
rph1 ph1_src ph1 1k
rph1e ph1e_src ph1e 1k
rph2 ph2_src ph2 1k

* BOOSTED DAC GATES
* q = 1 for six cycles, q = 0 for six, then alternating. Each gate closes 840 ns after the
* clock edge and opens with ph1e. dacpp and dacpn are active low.
* Written by bench/sources.py (python3 bench/sources.py integrator).
vdacnp dacnp_src 0 pwl(
+ 0 0 24277.50n 0 24282.50n {2*vdd} 25390.62n {2*vdd}
+ 25395.62n 0 28183.75n 0 28188.75n {2*vdd} 29296.88n {2*vdd}
+ 29301.88n 0 32090.00n 0 32095.00n {2*vdd} 33203.12n {2*vdd}
+ 33208.12n 0 35996.25n 0 36001.25n {2*vdd} 37109.38n {2*vdd}
+ 37114.38n 0 39902.50n 0 39907.50n {2*vdd} 41015.62n {2*vdd}
+ 41020.62n 0 43808.75n 0 43813.75n {2*vdd} 44921.88n {2*vdd}
+ 44926.88n 0 51621.25n 0 51626.25n {2*vdd} 52734.38n {2*vdd}
+ 52739.38n 0 59433.75n 0 59438.75n {2*vdd} 60546.88n {2*vdd}
+ 60551.88n 0 67246.25n 0 67251.25n {2*vdd} 68359.38n {2*vdd}
+ 68364.38n 0 75058.75n 0 75063.75n {2*vdd} 76171.88n {2*vdd}
+ 76176.88n 0 82871.25n 0 82876.25n {2*vdd} 83984.38n {2*vdd}
+ 83989.38n 0 90683.75n 0 90688.75n {2*vdd} 91796.88n {2*vdd}
+ 91801.88n 0 98496.25n 0 98501.25n {2*vdd} 99609.38n {2*vdd}
+ 99614.38n 0 106308.75n 0 106313.75n {2*vdd} 107421.88n {2*vdd}
+ 107426.88n 0 114121.25n 0 114126.25n {2*vdd} 115234.38n {2*vdd}
+ 115239.38n 0 121933.75n 0 121938.75n {2*vdd} 123046.88n {2*vdd}
+ 123051.88n 0 129746.25n 0 129751.25n {2*vdd} 130859.38n {2*vdd}
+ 130864.38n 0 137558.75n 0 137563.75n {2*vdd} 138671.88n {2*vdd}
+ 138676.88n 0 145371.25n 0 145376.25n {2*vdd} 146484.38n {2*vdd}
+ 146489.38n 0 153183.75n 0 153188.75n {2*vdd} 154296.88n {2*vdd}
+ 154301.88n 0 160996.25n 0 161001.25n {2*vdd} 162109.38n {2*vdd}
+ 162114.38n 0 168808.75n 0 168813.75n {2*vdd} 169921.88n {2*vdd}
+ 169926.88n 0 176621.25n 0 176626.25n {2*vdd} 177734.38n {2*vdd}
+ 177739.38n 0 184433.75n 0 184438.75n {2*vdd} 185546.88n {2*vdd}
+ 185551.88n 0 )
vdacnn dacnn_src 0 pwl(
+ 0 0 840.00n 0 845.00n {2*vdd} 1953.12n {2*vdd}
+ 1958.12n 0 4746.25n 0 4751.25n {2*vdd} 5859.38n {2*vdd}
+ 5864.38n 0 8652.50n 0 8657.50n {2*vdd} 9765.62n {2*vdd}
+ 9770.62n 0 12558.75n 0 12563.75n {2*vdd} 13671.88n {2*vdd}
+ 13676.88n 0 16465.00n 0 16470.00n {2*vdd} 17578.12n {2*vdd}
+ 17583.12n 0 20371.25n 0 20376.25n {2*vdd} 21484.38n {2*vdd}
+ 21489.38n 0 47715.00n 0 47720.00n {2*vdd} 48828.12n {2*vdd}
+ 48833.12n 0 55527.50n 0 55532.50n {2*vdd} 56640.62n {2*vdd}
+ 56645.62n 0 63340.00n 0 63345.00n {2*vdd} 64453.12n {2*vdd}
+ 64458.12n 0 71152.50n 0 71157.50n {2*vdd} 72265.62n {2*vdd}
+ 72270.62n 0 78965.00n 0 78970.00n {2*vdd} 80078.12n {2*vdd}
+ 80083.12n 0 86777.50n 0 86782.50n {2*vdd} 87890.62n {2*vdd}
+ 87895.62n 0 94590.00n 0 94595.00n {2*vdd} 95703.12n {2*vdd}
+ 95708.12n 0 102402.50n 0 102407.50n {2*vdd} 103515.62n {2*vdd}
+ 103520.62n 0 110215.00n 0 110220.00n {2*vdd} 111328.12n {2*vdd}
+ 111333.12n 0 118027.50n 0 118032.50n {2*vdd} 119140.62n {2*vdd}
+ 119145.62n 0 125840.00n 0 125845.00n {2*vdd} 126953.12n {2*vdd}
+ 126958.12n 0 133652.50n 0 133657.50n {2*vdd} 134765.62n {2*vdd}
+ 134770.62n 0 141465.00n 0 141470.00n {2*vdd} 142578.12n {2*vdd}
+ 142583.12n 0 149277.50n 0 149282.50n {2*vdd} 150390.62n {2*vdd}
+ 150395.62n 0 157090.00n 0 157095.00n {2*vdd} 158203.12n {2*vdd}
+ 158208.12n 0 164902.50n 0 164907.50n {2*vdd} 166015.62n {2*vdd}
+ 166020.62n 0 172715.00n 0 172720.00n {2*vdd} 173828.12n {2*vdd}
+ 173833.12n 0 180527.50n 0 180532.50n {2*vdd} 181640.62n {2*vdd}
+ 181645.62n 0 )
vdacpp dacpp_src 0 pwl(
+ 0 {2*vdd} 840.00n {2*vdd} 845.00n 0 1953.12n 0
+ 1958.12n {2*vdd} 4746.25n {2*vdd} 4751.25n 0 5859.38n 0
+ 5864.38n {2*vdd} 8652.50n {2*vdd} 8657.50n 0 9765.62n 0
+ 9770.62n {2*vdd} 12558.75n {2*vdd} 12563.75n 0 13671.88n 0
+ 13676.88n {2*vdd} 16465.00n {2*vdd} 16470.00n 0 17578.12n 0
+ 17583.12n {2*vdd} 20371.25n {2*vdd} 20376.25n 0 21484.38n 0
+ 21489.38n {2*vdd} 47715.00n {2*vdd} 47720.00n 0 48828.12n 0
+ 48833.12n {2*vdd} 55527.50n {2*vdd} 55532.50n 0 56640.62n 0
+ 56645.62n {2*vdd} 63340.00n {2*vdd} 63345.00n 0 64453.12n 0
+ 64458.12n {2*vdd} 71152.50n {2*vdd} 71157.50n 0 72265.62n 0
+ 72270.62n {2*vdd} 78965.00n {2*vdd} 78970.00n 0 80078.12n 0
+ 80083.12n {2*vdd} 86777.50n {2*vdd} 86782.50n 0 87890.62n 0
+ 87895.62n {2*vdd} 94590.00n {2*vdd} 94595.00n 0 95703.12n 0
+ 95708.12n {2*vdd} 102402.50n {2*vdd} 102407.50n 0 103515.62n 0
+ 103520.62n {2*vdd} 110215.00n {2*vdd} 110220.00n 0 111328.12n 0
+ 111333.12n {2*vdd} 118027.50n {2*vdd} 118032.50n 0 119140.62n 0
+ 119145.62n {2*vdd} 125840.00n {2*vdd} 125845.00n 0 126953.12n 0
+ 126958.12n {2*vdd} 133652.50n {2*vdd} 133657.50n 0 134765.62n 0
+ 134770.62n {2*vdd} 141465.00n {2*vdd} 141470.00n 0 142578.12n 0
+ 142583.12n {2*vdd} 149277.50n {2*vdd} 149282.50n 0 150390.62n 0
+ 150395.62n {2*vdd} 157090.00n {2*vdd} 157095.00n 0 158203.12n 0
+ 158208.12n {2*vdd} 164902.50n {2*vdd} 164907.50n 0 166015.62n 0
+ 166020.62n {2*vdd} 172715.00n {2*vdd} 172720.00n 0 173828.12n 0
+ 173833.12n {2*vdd} 180527.50n {2*vdd} 180532.50n 0 181640.62n 0
+ 181645.62n {2*vdd} )
vdacpn dacpn_src 0 pwl(
+ 0 {2*vdd} 24277.50n {2*vdd} 24282.50n 0 25390.62n 0
+ 25395.62n {2*vdd} 28183.75n {2*vdd} 28188.75n 0 29296.88n 0
+ 29301.88n {2*vdd} 32090.00n {2*vdd} 32095.00n 0 33203.12n 0
+ 33208.12n {2*vdd} 35996.25n {2*vdd} 36001.25n 0 37109.38n 0
+ 37114.38n {2*vdd} 39902.50n {2*vdd} 39907.50n 0 41015.62n 0
+ 41020.62n {2*vdd} 43808.75n {2*vdd} 43813.75n 0 44921.88n 0
+ 44926.88n {2*vdd} 51621.25n {2*vdd} 51626.25n 0 52734.38n 0
+ 52739.38n {2*vdd} 59433.75n {2*vdd} 59438.75n 0 60546.88n 0
+ 60551.88n {2*vdd} 67246.25n {2*vdd} 67251.25n 0 68359.38n 0
+ 68364.38n {2*vdd} 75058.75n {2*vdd} 75063.75n 0 76171.88n 0
+ 76176.88n {2*vdd} 82871.25n {2*vdd} 82876.25n 0 83984.38n 0
+ 83989.38n {2*vdd} 90683.75n {2*vdd} 90688.75n 0 91796.88n 0
+ 91801.88n {2*vdd} 98496.25n {2*vdd} 98501.25n 0 99609.38n 0
+ 99614.38n {2*vdd} 106308.75n {2*vdd} 106313.75n 0 107421.88n 0
+ 107426.88n {2*vdd} 114121.25n {2*vdd} 114126.25n 0 115234.38n 0
+ 115239.38n {2*vdd} 121933.75n {2*vdd} 121938.75n 0 123046.88n 0
+ 123051.88n {2*vdd} 129746.25n {2*vdd} 129751.25n 0 130859.38n 0
+ 130864.38n {2*vdd} 137558.75n {2*vdd} 137563.75n 0 138671.88n 0
+ 138676.88n {2*vdd} 145371.25n {2*vdd} 145376.25n 0 146484.38n 0
+ 146489.38n {2*vdd} 153183.75n {2*vdd} 153188.75n 0 154296.88n 0
+ 154301.88n {2*vdd} 160996.25n {2*vdd} 161001.25n 0 162109.38n 0
+ 162114.38n {2*vdd} 168808.75n {2*vdd} 168813.75n 0 169921.88n 0
+ 169926.88n {2*vdd} 176621.25n {2*vdd} 176626.25n 0 177734.38n 0
+ 177739.38n {2*vdd} 184433.75n {2*vdd} 184438.75n 0 185546.88n 0
+ 185551.88n {2*vdd} )

rdacnp dacnp_src dacnp 1k
rdacnn dacnn_src dacnn 1k
rdacpp dacpp_src dacpp 1k
rdacpn dacpn_src dacpn 1k

* GATE CHARGE AMMETERS
vaph1a ph1 ph1_1 0
vaph1b ph1 ph1_2 0
vaph1e ph1e ph1e_2 0
vaph2a ph2 ph2_1 0
vaph2b ph2 ph2_2 0
vadacnn dacnn dacnn_1 0
vadacpp dacpp dacpp_1 0

* WIRE LOADS
xwinp inp 0 cparasitic c=5f
xwinn inn 0 cparasitic c=5f
xwrefp refp 0 cparasitic c=5f
xwrefn refn 0 cparasitic c=5f
xwvcm vcm 0 cparasitic c=5f
xwph1 ph1 0 cparasitic c=10f
xwph1e ph1e 0 cparasitic c=10f
xwph2 ph2 0 cparasitic c=10f
xwdacnp dacnp 0 cparasitic c=10f
xwdacnn dacnn 0 cparasitic c=10f
xwdacpp dacpp 0 cparasitic c=10f
xwdacpn dacpn 0 cparasitic c=10f
xwv1p v1p 0 cparasitic c=5f
xwv1n v1n 0 cparasitic c=5f
xwv2p v2p 0 cparasitic c=5f
xwv2n v2n 0 cparasitic c=5f

* COMPARATOR INPUT ESTIMATE
* 5 fF a side on both summing inputs (in2 on v2, in1 on v1).
xcmp2p v2p 0 cparasitic c=5f
xcmp2n v2n 0 cparasitic c=5f
xcmp1p v1p 0 cparasitic c=5f
xcmp1n v1n 0 cparasitic c=5f

* INTEGRATORS
* The operating point holds these nodes, which have no DC path, and so also sets the inner
* nodes of C1 and C2, whose names differ between the schematic and the extracted netlist. uic
* would leave those inner nodes at zero. ph2 is on at the start, so each stack middle is one
* node (sap_t with sbp_b, san_t with sbn_b).
.ic v(v1p)={vdd/4} v(v1n)={vdd/4} v(v2p)={vdd/4} v(v2n)={vdd/4}
+ v(xint1.sap_t)={vdd/4} v(xint1.san_t)={vdd/4}
xint1 inp inn refp refn vcm ph1_1 ph2_1 dacnp dacnn_1 dacpp_1 dacpn v1p v1n vdd 0 integrator1
xint2 v1p v1n vcm ph1_2 ph1e_2 ph2_2 v2p v2n 0 integrator2

* KLU, since a Newton iterate far out of range can make the PSP model return NaN and stop
* the run with "timestep too small" (the modulator bench has the case).
.option klu

.control
set num_threads=1
save v(vdd) v(v1p) v(v1n) v(v2p) v(v2n) v(refp) v(refn)
+ v(xint1.sap_b) v(xint1.sbp_b) v(xint1.san_b) v(xint1.sbn_b)
+ i(vaph1a) i(vaph1b) i(vaph1e) i(vaph2a) i(vaph2b) i(vadacnn) i(vadacpp)
tran 3.90625n 187.5u

* GATE LOAD OF EACH BOOSTED NET
* Charge over one turn-on edge in cycle 44 over the 2 vdd swing, for each block apart.
let vs = v(vdd)[0]
let period = 3.90625e-6
let qph1a = 1
let qph1b = 1
let qph1e = 1
let qph2a = 1
let qph2b = 1
let qdacnn = 1
let qdacpp = 1
let ta = 44*period + 300e-9
let tb = ta + 200e-9
meas tran qph1a integ i(vaph1a) from=$&ta to=$&tb
meas tran qph1b integ i(vaph1b) from=$&ta to=$&tb
meas tran qph1e integ i(vaph1e) from=$&ta to=$&tb
let ta = 44*period + 2303e-9
let tb = ta + 200e-9
meas tran qph2a integ i(vaph2a) from=$&ta to=$&tb
meas tran qph2b integ i(vaph2b) from=$&ta to=$&tb
let ta = 44*period + 840e-9
let tb = ta + 200e-9
meas tran qdacnn integ i(vadacnn) from=$&ta to=$&tb
meas tran qdacpp integ i(vadacpp) from=$&ta to=$&tb
let cg_ph1_int1_ff = 1e15*abs(qph1a)/(2*vs)
let cg_ph1_int2_ff = 1e15*abs(qph1b)/(2*vs)
let cg_ph1e_int2_ff = 1e15*abs(qph1e)/(2*vs)
let cg_ph2_int1_ff = 1e15*abs(qph2a)/(2*vs)
let cg_ph2_int2_ff = 1e15*abs(qph2b)/(2*vs)
let cg_dacn_ff = 1e15*abs(qdacnn)/(2*vs)
let cg_dacp_ff = 1e15*abs(qdacpp)/(2*vs)
print cg_ph1_int1_ff cg_ph1_int2_ff cg_ph1e_int2_ff cg_ph2_int1_ff cg_ph2_int2_ff cg_dacn_ff cg_dacp_ff

* UNIFORM GRID
* T/1000 steps, so every sample below falls on a grid point. linearize opens a new plot.
linearize v(vdd) v(v1p) v(v1n) v(v2p) v(v2n) v(refp) v(refn) v(xint1.sap_b) v(xint1.sbp_b) v(xint1.san_b) v(xint1.sbn_b)
let vs = v(vdd)[0]
let start_error = abs(v(v1p)[0] - vs/4)
if abs(v(v1n)[0] - vs/4) gt start_error
  let start_error = abs(v(v1n)[0] - vs/4)
end
let v1d = v(v1p) - v(v1n)
let v2d = v(v2p) - v(v2n)

* V1 AFTER PHASE 2 (A) AND AFTER PHASE 1 (B) OF EACH CYCLE
* A[k] is taken 8 ns before the k-th clock edge, B[k] 200 ns after ph1 of cycle k falls.
let a = vector(25)
let b = vector(25)
let w2 = vector(25)
let k = 1
while k <= 24
  let a[k] = v1d[1000*k - 2]
  let w2[k] = v2d[1000*k - 2]
  let k = k + 1
end
let k = 0
while k <= 23
  let b[k] = v1d[1000*k + 564]
  let k = k + 1
end

* P1 AND STACK GAIN FROM THE TWO HELD BITS
* Phase 2 alone maps B[k] to A[k+1] = p1 B[k] + (1 - p1) g x, so Cs2's share in phase 1
* stays out of p1. x is u - d in volts, d = +vdd for q = 1 and -vdd for q = 0.
let u = 0.25*vs
let p1a = 0.9
let p1b = 0.9
if abs(b[5] - b[1]) gt 1e-3 and abs(b[11] - b[7]) gt 1e-3
  let p1a = (a[6] - a[2])/(b[5] - b[1])
  let p1b = (a[12] - a[8])/(b[11] - b[7])
end
let p1 = 0.5*(p1a + p1b)
let g1 = 0
let g2 = 0
let k = 1
while k <= 5
  let g1 = g1 + (a[k+1] - p1*b[k])/((1 - p1)*(u - vs))/5
  let g2 = g2 + (a[k+7] - p1*b[k+6])/((1 - p1)*(u + vs))/5
  let k = k + 1
end
* The two holds give the reference and the input weights apart.
let stack_gain = (g2*(u + vs) - g1*(u - vs))/(2*vs)
let input_gain = (g1*(u - vs) + g2*(u + vs))/(2*u)
let dead1 = 0
let dead2 = 0
if abs(b[5] - b[1]) lt 1e-3 or abs(b[11] - b[7]) lt 1e-3
  let dead1 = 1
end
if abs(w2[11] - w2[2]) lt 1e-3
  let dead2 = 1
end
if dead1 eq 0
  let p1a = (a[6] - a[2])/(b[5] - b[1])
  let p1b = (a[12] - a[8])/(b[11] - b[7])
  if p1a le 0.5 or p1b le 0.5 or p1a ge 1 or p1b ge 1
    let dead1 = 1
  end
end
if dead1 eq 1
  let p1 = -1
  let stack_gain = -1
  let input_gain = -1
end

* P2 FROM THE SECOND INTEGRATOR
* Phase 2 maps v2 before it, W[k], and the v1 that Cs2 took in phase 1, B[k], to
* W[k+1] = p2 W[k] + (1 - p2) B[k]. Cycles where the two differ by under 5 mV are left out.
let p2 = 0
let p2_count = 0
let k = 1
while k <= 12
  if abs(w2[k] - b[k]) gt 5e-3
    let p2 = p2 + (w2[k+1] - b[k])/(w2[k] - b[k])
    let p2_count = p2_count + 1
  end
  let k = k + 1
end
if p2_count gt 3
  let p2 = p2/p2_count
else
  let p2 = -1
end

* CS2 KICK ON V1 IN PHASE 1
* Fraction of (v1 - v2) lost by v1 when Cs2 connects, from the last held cycles.
let cs2_kick = ((a[5] - b[5])/(a[5] - w2[5]) + (a[11] - b[11])/(a[11] - w2[11]))/2

* COMMON MODE OVER THE LAST FOUR CYCLES
let cm1_mv = 1e3*(mean(0.5*(v(v1p)[44000,48000] + v(v1n)[44000,48000])) - 0.25*vs)
let cm2_mv = 1e3*(mean(0.5*(v(v2p)[44000,48000] + v(v2n)[44000,48000])) - 0.25*vs)

* PLATE ERROR AT THE FALL OF PH1E
let refp_plate_error_mv = -1
let refn_plate_error_mv = -1
let n = 0
while n < 48
  let q = 1
  if n ge 6 and n lt 12
    let q = 0
  end
  if n ge 12 and n - 2*floor(n/2) eq 1
    let q = 0
  end
  let i = 1000*n + 500
  let ep = v(refp)[i]
  let en = v(refn)[i]
  let pa = v(xint1.sap_b)[i]
  let pb = v(xint1.sbp_b)[i]
  let na = v(xint1.san_b)[i]
  let nb = v(xint1.sbn_b)[i]
  if q eq 1
    let hi1 = abs(pa - ep)
    let hi2 = abs(pb - ep)
    let lo1 = abs(na - en)
    let lo2 = abs(nb - en)
  else
    let hi1 = abs(na - ep)
    let hi2 = abs(nb - ep)
    let lo1 = abs(pa - en)
    let lo2 = abs(pb - en)
  end
  if 1e3*hi1 gt refp_plate_error_mv
    let refp_plate_error_mv = 1e3*hi1
  end
  if 1e3*hi2 gt refp_plate_error_mv
    let refp_plate_error_mv = 1e3*hi2
  end
  if 1e3*lo1 gt refn_plate_error_mv
    let refn_plate_error_mv = 1e3*lo1
  end
  if 1e3*lo2 gt refn_plate_error_mv
    let refn_plate_error_mv = 1e3*lo2
  end
  let n = n + 1
end

* COMMON MODES FOR THE CHARACTERISER
* The two common modes settle together over some 40 cycles, longer than the run, so the
* characteriser fits their cycle map to this file and takes its fixed point.
let cm1_wave = 0.5*(v(v1p) + v(v1n)) - 0.25*vs
let cm2_wave = 0.5*(v(v2p) + v(v2n)) - 0.25*vs
wrdata integrator_cm.txt cm1_wave cm2_wave

* A dead integrator prints a common mode far outside any limit.
if dead1 eq 1
  let cm1_mv = 1e4
end
if dead2 eq 1
  let p2 = -1
  let cm2_mv = 1e4
end

* START CHECK
* The operating point must have held v1 at vdd/4. ngspice's transient fallback does not, and a
* start more than 1 mV away voids every figure.
if start_error gt 1e-3
  let p1 = 0
  let p2 = 0
  let stack_gain = 0
  let input_gain = 0
  let refp_plate_error_mv = 1e3
  let refn_plate_error_mv = 1e3
end

print start_error p1 p2 stack_gain input_gain cs2_kick cm1_mv cm2_mv refp_plate_error_mv refn_plate_error_mv
.endc

.end
