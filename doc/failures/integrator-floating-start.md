# Integrator bench started from a floating operating point

## What failed
At slow the integrator bench printed cm1_mv = -25 and cm2_mv = -53, while tt gave +11 and +10.
The common mode was still climbing at the end of the run.

## Cause
The integrator outputs and the stack middles have no DC path, so the operating point failed
(gmin and source stepping both gave up) and the transient operating point left v1 and v2 near
0 V instead of vcm. The common mode then recovers with a time constant of about 30 cycles, longer
than the run. A plain `.ic` on the output nets did not help: cap_cmim has a 55 mOhm resistor in
front of its capacitor, and with `uic` the inner node started at 0 V and pulled the net down.

## Fix
The bench runs the transient with `uic` and sets `.ic` to vdd/4 on both the output nets and the
inner nodes of C1 and C2 (`xint1.xc1p.1` and the like). It later printed an extrapolated final
common mode beside the mean over the last four cycles, since replaced by a fit of both common
modes in the characteriser.
