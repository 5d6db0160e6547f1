# integrator1's Metal5 plates under the wide-line space

## What failed
The kit's rule M5.f asks 0.6 um between Metal5 lines where one of them is wider than 10 um
over a parallel run of more than 10 um. In integrator1 each cap_cmim lower plate, 15.34 um
wide, stood 0.26 um from the next one in its row along 16.69 um: 56 places, seven gaps in each
of the eight rows. The kit's KLayout deck, as signoff runs it and as `run_drc.py` runs it in
deep and flat mode, reported none of them. `scripts/wide_spacing.py` finds the 56.

## Cause
The column pitch of 15.6 um met the plain Metal5 space (M5.b, 0.21 um) and nothing checked
the wide-line space. The kit's deck reported none of M1.e, M1.f, M2.f, M3.e and M5.f
on small test layouts that break them (`run_drc.py`, tables metal1 and metaln).

## Fix
The column pitch is 15.95 um, 0.61 um between plates, and the block is 29,443 um2.
`make wide-spacing`, part of `make test`, runs `scripts/wide_spacing.py` on both drawn blocks
for the kit's four wide-line rules of Metal1 to Metal5.

The wider gaps took coupling off the lower plates: in `signoff extract` of the two layouts,
sbp_b, the lower-plate side of the stack middle node, went from 53.1 to 50.1 fF, and the tt
integrator1 bench on the extracted block read stack_gain_ratio 0.989 with the 11.8 fF Cr. Cr is
now 10.8 fF a side (2.63 um), which reads 0.995 and loop_gain_ratio 1.006 at tt (`signoff sim
signoff/integrator1.toml integrator1 --corner tt`).
The CI run of commit 892db9b read stack_gain_ratio 0.995, 0.991 and 1.001 and loop_gain_ratio
1.006, 1.002 and 1.013 at tt, slow and fast.
