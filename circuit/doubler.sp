.subckt doubler in out clk vdd vss cpump=14u wout=0.15u lprecharge=0.35u
* clk is the 256 kHz refresh clock. The pump node that is high drives the output directly and
* is replaced by the other one every half period, so a gate held high for many cycles never
* droops. A shared reservoir capacitor was tried and left out, because it only carried the
* previous deficit forward.

* REFRESH CLOCK DRIVERS
* Each plate has its own driver of equal strength behind small inverters, so the plates switch
* one small-gate delay apart. A driver fed from the other plate lagged by a whole slow edge.
xck1n ckb clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum, light load on clk
xck1p ckb clk vdd vdd sg13_lv_pmos w=0.4u l=0.25u as=0.136p ad=0.136p ps=1.48u pd=1.48u   $ 0.25u against leakage at fast
xck2n ckd ckb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xck2p ckd ckb vdd vdd sg13_lv_pmos w=0.4u l=0.25u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdan plate_a ckb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ moves a 0.3 pF plate within a few ns at slow
xdap plate_a ckb vdd vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ twice the NMOS for equal edges
xdbn plate_b ckd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdbp plate_b ckd vdd vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CROSS-COUPLED PUMP
xca pa plate_a cap_cmim w={cpump} l={cpump}
xcb pb plate_b cap_cmim w={cpump} l={cpump}
* MIM lower plate to substrate, taken as 10% of the capacitor
xcpa plate_a vss cparasitic c={0.1*1.5e-3*cpump*cpump}
xcpb plate_b vss cparasitic c={0.1*1.5e-3*cpump*cpump}
* 0.35u precharge devices by default, because minimum length has the highest threshold in this
* process and left the low pump node 80 mV short of vdd at slow. A longer device's channel loads
* the pump node that is high and lowers the boosted level, most at fast, where vdd less the
* threshold is largest (at 3u by 0.021 of vdd, at 6u by 0.049, on a gate held for 40 cycles).
xmna vdd pb pa vss sg13_lv_nmos w=0.3u l={lprecharge} as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnb vdd pa pb vss sg13_lv_nmos w=0.3u l={lprecharge} as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpa boost pb pa boost sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ passes the high pump node to the rail
xmpb boost pa pb boost sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LEVEL SHIFT TO THE BOOSTED RAIL
xinn inb in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ minimum input inverter
xinp inb in vdd vdd sg13_lv_pmos w=0.4u l=0.25u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xidn ind inb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ in, one gate later
xidp ind inb vdd vdd sg13_lv_pmos w=0.4u l=0.25u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xlsnl lo in vss vss sg13_lv_nmos w=1u l=0.35u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 0.35u has the lowest threshold, wins at 0.55 V
* lo is held low until hi has fallen. Without this hold, hi's fall coupled through the gate of
* xlspl pulled the floating lo 0.3 V below ground, 1.57 V across the output devices at fast.
xlsnd lo ind vss vss sg13_lv_nmos w=1u l=0.35u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xlsnl
xlsnr hi inb vss vss sg13_lv_nmos w=1u l=0.35u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* long PMOS so the NMOS at Vgs = vdd wins against 2 vdd
xlspl lo hi boost boost sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xlspr hi lo boost boost sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OUTPUT
* weak long pull-up to limit shoot-through while lo rises through the weak latch PMOS
xoutp out lo boost boost sg13_lv_pmos w={wout} l=1u as={wout*0.34u} ad={wout*0.34u} ps={2*(wout+0.34u)} pd={2*(wout+0.34u)}
xoutn out lo vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ pulls a few fF of switch gates to 0 in ns
.ends
