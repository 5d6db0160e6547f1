* Bazel modulator top level

* Wire loads are estimates until the layout exists: 0.1 fF/um of Metal2 over a route of about
* 100 um for the boosted gates and the clock (10 fF), 50 um for the other nets (5 fF).

* DOUBLER SIZES
* Set here once. The doubler and switch leakage benches take the same values.
.param cpump_ph1 = 16u    ; 4 input switches of 0.6 um, 2 Cs2 switches of 0.3 um, 2 k switches of 0.15 um
.param cpump_ph1e = 14u   ; 2 Cs2 plate switches of 0.3 um
.param cpump_ph2 = 18u    ; 6 stack switches of 0.5 um, 4 Cs2 switches of 0.3 um, 2 k switches of 0.15 um
.param cpump_dac = 15u    ; 2 refn NMOS of 0.3 um or 2 refp PMOS of 0.5 um
.param lprecharge_refp = 3u  ; refp gates held up to 2% of vdd lower, as their plates dip 31 mV below ground

.subckt modulator inp inn refp refn vcm clk bit_logic clk_logic vdd vdd_logic vss

* INTEGRATORS
xint1 inp inn refp refn vcm ph1b ph2b dacnpb dacnnb dacppb dacpnb v1p v1n vdd vss integrator1
xint2 v1p v1n vcm ph1b ph1eb ph2b v2p v2n vss integrator2

* COMPARATOR
xcmp v2p v2n v1p v1n clkc q qb valid vdd vss comparator

* PHASES AND DOUBLERS
xclk clk q qb valid clkc ph1b ph1eb ph2b dacnpb dacnnb dacppb dacpnb vdd vss clocking

* LEVEL SHIFTERS
xlsbit q bit_logic vdd vdd_logic vss level_shifter
xlsclk clk clk_logic vdd vdd_logic vss level_shifter

* WIRE LOADS
xwinp inp vss cparasitic c=5f
xwinn inn vss cparasitic c=5f
xwrefp refp vss cparasitic c=5f
xwrefn refn vss cparasitic c=5f
xwvcm vcm vss cparasitic c=5f
xwclk clk vss cparasitic c=10f
xwv1p v1p vss cparasitic c=5f
xwv1n v1n vss cparasitic c=5f
xwv2p v2p vss cparasitic c=5f
xwv2n v2n vss cparasitic c=5f
xwclkc clkc vss cparasitic c=5f
xwq q vss cparasitic c=5f
xwqb qb vss cparasitic c=5f
xwvalid valid vss cparasitic c=5f
xwbit bit_logic vss cparasitic c=10f
xwclkl clk_logic vss cparasitic c=10f

.ends modulator

* Phase generator and the seven doublers, one for each boosted gate. The doubler bench
* instantiates this subcircuit as it stands.
.subckt clocking clk q qb valid clkc ph1b ph1eb ph2b dacnpb dacnnb dacppb dacpnb vdd vss

xph clk q qb valid ph1b ph2b ph1 ph1e ph2 clkc dacnp dacnn dacpp dacpn vdd vss
+ dacnpb dacnnb dacppb dacpnb phases

* DOUBLERS
xdph1 ph1 ph1b clk vdd vss doubler cpump={cpump_ph1}
xdph1e ph1e ph1eb clk vdd vss doubler cpump={cpump_ph1e}
xdph2 ph2 ph2b clk vdd vss doubler cpump={cpump_ph2}
xddacnp dacnp dacnpb clk vdd vss doubler cpump={cpump_dac}
xddacnn dacnn dacnnb clk vdd vss doubler cpump={cpump_dac}
xddacpp dacpp dacppb clk vdd vss doubler cpump={cpump_dac} lprecharge={lprecharge_refp}
xddacpn dacpn dacpnb clk vdd vss doubler cpump={cpump_dac} lprecharge={lprecharge_refp}

* WIRE LOADS
xwph1 ph1 vss cparasitic c=5f
xwph1e ph1e vss cparasitic c=5f
xwph2 ph2 vss cparasitic c=5f
xwdacnp dacnp vss cparasitic c=5f
xwdacnn dacnn vss cparasitic c=5f
xwdacpp dacpp vss cparasitic c=5f
xwdacpn dacpn vss cparasitic c=5f
xwph1b ph1b vss cparasitic c=10f
xwph1eb ph1eb vss cparasitic c=10f
xwph2b ph2b vss cparasitic c=10f
xwdacnpb dacnpb vss cparasitic c=10f
xwdacnnb dacnnb vss cparasitic c=10f
xwdacppb dacppb vss cparasitic c=10f
xwdacpnb dacpnb vss cparasitic c=10f

.ends clocking
