* Series-stacked passive first integrator

* Each side has two Cs that sample (input - reference) in phase 1. In phase 2 they are
* stacked in series from vcm to C1, so twice the sampled voltage shares with C1 through Cs/2.
* The DAC gates arrive already gated with ph1e, so this block needs no early phase.

.subckt integrator1 inp inn refp refn vcm ph1 ph2 dacnp dacnn dacpp dacpn outp outn vdd vss

* P SIDE CAPACITORS
* Cs is one 14.14 um unit (0.3 pF). The MIM lower plate goes to the ref plates, so that
* its 10% substrate parasitic sits on driven or stack-middle nodes and never on C1.
xcsap sap_t sap_b cap_cmim w=14.14u l=14.14u
xcsbp sbp_t sbp_b cap_cmim w=14.14u l=14.14u
* C1 is 16 units, one instance with m=16, so the schematic draws one mismatch for all of them
* where the drawn array has 16. The benches simulate the extracted units.
xc1p outp vss cap_cmim w=14.14u l=14.14u m=16       ; 4.8 pF, p1 = 0.965 extracted

* P SIDE INPUT SWITCHES
* W = 0.6 um: about 250 kOhm at slow with the input at 0.41 V, so the DAC time constant stays
* near 90 ns, and the Vgs = 0 leak at fast is 0.32 nA. Minimum L leaks least in sg13_lv.
xminap sap_t ph1 inp vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xminbp sbp_t ph1 inp vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* P SIDE DAC SWITCHES
* refn NMOS at W = 0.3 um: 4 kOhm at slow, 0.2 nA at fast with the plate at vdd.
xmrnap sap_b dacnp refn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrnbp sbp_b dacnp refn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* refp PMOS at W = 0.5 um: 70 kOhm at slow with the gate at 0 V, off hard at the boosted level.
xmrpap sap_b dacpp refp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrpbp sbp_b dacpp refp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* P SIDE STACK SWITCHES
* W = 0.5 um: three in series stay under 80 kOhm at slow, a sharing time constant near 12 ns.
* The three share one gate on purpose: the Cs charges on the middle node cancel, so it starts
* phase 2 near (vcm + v1)/2. Closed one at a time, it would dip to vcm + vin - refp.
xmsvp sap_b ph2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsmp sap_t ph2 sbp_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsop sbp_t ph2 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* P SIDE REFERENCE CHARGE
* In phase 1 k_p takes the n side's reference from san_b while sap_b holds the p side's, so Cr
* holds r_n - r_p. In phase 2 k_p joins outp and sap_b goes to vcm, which puts that charge into
* C1 with the reference's sign and no common mode. It makes up for the strays of the stack
* middle node, which keep reference charge alone. k_p meets C1 only in phase 2.
xcrp k_p sap_b cap_cmim w=2.63u l=2.63u       ; 10.8 fF, sized on the extracted block for ratios of 0.995 and 1.006 at tt
* Minimum switches, since the ph1 and ph2 doublers carry them. k_p settles within a few ns.
xmkap k_p ph1 san_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
xmkop k_p ph2 outp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
* Ballast on sap_b. The plate floats light from ph1e to ph2, and the fall of ph1 couples through
* k_p into it, which took it 5 mV lower below ground against its refp switch's boosted gate.
xcbp vss sap_b cap_cmim w=2.5u l=2.5u         ; 9.8 fF, the plate's own strays are about 30 fF

* N SIDE CAPACITORS
xcsan san_t san_b cap_cmim w=14.14u l=14.14u
xcsbn sbn_t sbn_b cap_cmim w=14.14u l=14.14u
xc1n outn vss cap_cmim w=14.14u l=14.14u m=16

* N SIDE INPUT SWITCHES
xminan san_t ph1 inn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xminbn sbn_t ph1 inn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* N SIDE DAC SWITCHES
xmrnan san_b dacnn refn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrnbn sbn_b dacnn refn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrpan san_b dacpn refp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrpbn sbn_b dacpn refp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* N SIDE STACK SWITCHES
xmsvn san_b ph2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsmn san_t ph2 sbn_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmson sbn_t ph2 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* N SIDE REFERENCE CHARGE
xcrn k_n san_b cap_cmim w=2.63u l=2.63u
xmkan k_n ph1 sap_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
xmkon k_n ph2 outn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ad=0.1005p ps=1.34u pd=1.34u
xcbn vss san_b cap_cmim w=2.5u l=2.5u

.ends integrator1
