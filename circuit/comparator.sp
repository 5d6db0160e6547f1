.subckt comparator in2p in2n in1p in1n clk q qb valid vdd vss

* CLOCK INVERTER
* clkb drives both preamplifier tails and both preamplifier resets
xmckp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ fast tail turn-on at slow
xmckn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ half the PMOS width

* PREAMPLIFIER TAILS
* Each pair has its own tail, scaled with its pair, so that the weight a is a width ratio.
* Both tails are drawn in fingers of 0.4 um with a source strip at each end, so that tail2, at
* the axis of the layout, is its own mirror image.
xmtail2 tail2 clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=10 as=0.88p ad=0.76p ps=8.4u pd=5.8u   $ switch, small drop next to the input pair
xmtail1 tail1 clkb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2 as=0.272p ad=0.152p ps=2.16u pd=1.16u   $ two fingers of tail2's ten, weight a = 0.2

* INPUT PAIRS
* Pair 2 is ten fingers of 0.4 um a device and pair 1 two, so a = 0.2 follows the finger count at
* every corner. The 0.8 um fingers of the first cut became two of 0.4 um, because an odd finger
* count has no common centroid. Each finger is a device of its own in the layout, so the areas
* are those of ten or two single-finger devices. Both pairs run near weak inversion at vdd/4,
* where the weight also follows the difference of the two integrators' common modes, a factor of
* 2 for 30 mV at slow.
xmin2p ap in2p tail2 vdd sg13_lv_pmos w=4u l=0.5u ng=10 as=1.36p ad=1.36p ps=14.8u pd=14.8u   $ offset, area 2 um2
xmin2n an in2n tail2 vdd sg13_lv_pmos w=4u l=0.5u ng=10 as=1.36p ad=1.36p ps=14.8u pd=14.8u   $ matched to xmin2p
xmin1p ap in1p tail1 vdd sg13_lv_pmos w=0.8u l=0.5u ng=2 as=0.272p ad=0.272p ps=2.96u pd=2.96u   $ two fingers of pair 2's ten, weight a = 0.2
xmin1n an in1n tail1 vdd sg13_lv_pmos w=0.8u l=0.5u ng=2 as=0.272p ad=0.272p ps=2.96u pd=2.96u   $ matched to xmin1p

* PREAMPLIFIER RESET
xmrstap ap clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ clears ap within the reset phase
xmrstan an clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ matched to xmrstap

* STRONGARM LATCH
* There is no clocked tail. The preamplifier outputs sit at vss during reset, so the input pair
* itself is the tail switch, which saves one device in the stack at 0.55 V.
xmlatn xs an vss vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ offset, divided by the preamplifier gain
xmlatp xr ap vss vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ matched to xmlatn
xmcrns setb resetb xs vss sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ offset, longer than minimum
xmcrnr resetb setb xr vss sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ matched to xmcrns
xmcrps setb resetb vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ offset, longer than minimum
xmcrpr resetb setb vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ matched to xmcrps

* LATCH RESET
xmrsts setb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ precharge within the reset phase
xmrstr resetb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ matched to xmrsts
xmrstxs xs clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ removes the memory of the last decision
xmrstxr xr clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ matched to xmrstxs

* DECISION DETECTORS
* Both latch outputs dip together before they part. These inverters have a low threshold, so
* that only an output that has clearly fallen sets the SR latch or asserts valid.
xmdsp set setb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ weak pull-up, low threshold
xmdsn set setb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ strong pull-down, low threshold
xmdrp reset resetb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ as xmdsp, equal latch load
xmdrn reset resetb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xmdsn

* SR LATCH
* q = nor(reset, qb), qb = nor(set, q)
xmqp1 q1 reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ series pull-up, drives the q load
xmqp2 q qb q1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ series pull-up, drives the q load
xmqn1 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ overpowers the series pull-up
xmqn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ holds q low
xmqbp1 qb1 set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xmqp1
xmqbp2 qb q qb1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as xmqp2
xmqbn1 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xmqn1
xmqbn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ as xmqn2

* VALID
* valid = set.q + reset.qb, so it rises only once q already agrees with the latch.
xmvsp vs set vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
xmvsq vs q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
xmvsn1 vs set vs1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
xmvsn2 vs1 q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
xmvrp vr reset vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
xmvrq vr qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
xmvrn1 vr reset vr1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
xmvrn2 vr1 qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
xmvap valid vs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ drives the valid load
xmvbp valid vr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ drives the valid load
xmvan valid vs va1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ series pair, fast valid fall
xmvbn va1 vr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ series pair, fast valid fall

.ends comparator
