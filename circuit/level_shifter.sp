.subckt level_shifter in out vdd vdd_logic vss

* INPUT INVERTER
xin inb in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xip inb in vdd vdd sg13_lv_pmos w=0.4u l=0.25u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* CROSS-COUPLED STAGE
* The pull-downs see only vdd on their gates and must win against the PMOS at full vdd_logic
* (0.55 V against 1.32 V at the slow crossing), so the NMOS sit at 0.35u, where this process
* gives its highest current, and the PMOS are narrow and long.
xnl xb in vss vss sg13_lv_nmos w=1u l=0.35u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnr x inb vss vss sg13_lv_nmos w=1u l=0.35u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpl xb x vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpr x xb vdd_logic vdd_logic sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* OUTPUT BUFFER
xon out xb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xop out xb vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
