.lib CAPLIB cap_wcs
.option seed=1 method=gear reltol=1e-4
