* Corner header of the stand-in
.option seed=1 reltol=1e-4
.temp 27
.param vdd=0.6
.param vdd_logic=1.2
