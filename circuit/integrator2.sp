* Plain passive second integrator

* Cs2 samples v1 against vcm in phase 1, with its vcm plate released first on ph1e, and
* shares with C2 in phase 2 while that plate returns to vcm.
*
* When Cs2 connects in phase 1 it still holds v2, so v1 moves by Cs2/(C1 + Cs2) (v2 - v1),
* 1% of the difference with 50 fF against the 4.8 pF of C1. The comparator sees v1 after
* that step. Cs2 is kept at 50 fF for this reason: a larger Cs2 adds a v2-dependent leak to
* v1 that the loop equations do not carry, and C2 grows with it at the same p2.

.subckt integrator2 inp inn vcm ph1 ph1e ph2 outp outn vss

* P SIDE
xcs2p s2p_t s2p_b cap_cmim w=5.77u l=5.77u         ; Cs2 50 fF, lower plate on the vcm side
xc2p outp vss cap_cmim w=25.17u l=25.17u           ; C2 0.95 pF, p2 = 0.95
xps2p_b s2p_b vss cparasitic c=5f                  ; lower plate, 10% of the MIM
xps2p_t s2p_t vss cparasitic c=1f                  ; top plate routing
xpoutp outp vss cparasitic c=3f

* Every switch is W = 0.3 um at minimum L: 50 fF settles in a few ns even at slow, and
* the leak into C2 (0.95 pF) is kept as small as the size allows.
xmip s2p_t ph1 inp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbsp s2p_b ph1e vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmop s2p_t ph2 outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbhp s2p_b ph2 vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* N SIDE
xcs2n s2n_t s2n_b cap_cmim w=5.77u l=5.77u
xc2n outn vss cap_cmim w=25.17u l=25.17u
xps2n_b s2n_b vss cparasitic c=5f
xps2n_t s2n_t vss cparasitic c=1f
xpoutn outn vss cparasitic c=3f

xmin s2n_t ph1 inn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbsn s2n_b ph1e vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmon s2n_t ph2 outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbhn s2n_b ph2 vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends integrator2
