.subckt integrator2 inp inn vcm ph1 ph1e ph2 outp outn vss
X1 outp vss cap_cmim l=25u w=25u
.ends integrator2

.subckt integrator1 inp inn refp refn vcm ph1 ph2 dacnp dacnn dacpp dacpn outp outn vdd vss
X1 outp vss cap_cmim l=20u w=20u
X2 outp vss cap_cmim l=20u w=20u
X3 outp vss cap_cmim l=20u w=20u
X4 outp vss cap_cmim l=20u w=20u
X5 outn vss cap_cmim l=20u w=20u
X6 outn vss cap_cmim l=20u w=20u
X7 outn vss cap_cmim l=20u w=20u
X8 outn vss cap_cmim l=20u w=20u
X9 vss vss cap_cmim l=20u w=20u
X10 vss vss cap_cmim l=20u w=20u
X11 vss vss cap_cmim l=20u w=20u
X12 sap_t sap_b cap_cmim l=10u w=10u
X13 sbp_t sbp_b cap_cmim l=10u w=10u
X14 san_t san_b cap_cmim l=10u w=10u
X15 sbn_t sbn_b cap_cmim l=10u w=10u
X16 k_p sap_b cap_cmim l=2.75u w=2.75u
X17 k_n san_b cap_cmim l=2.75u w=2.75u
X18 vss sap_b cap_cmim l=2.5u w=2.5u
X19 vss san_b cap_cmim l=2.5u w=2.5u
XN0 sap_t ph1 inp vss sg13_lv_nmos w=0.6u l=0.13u
.ends integrator1
