# Comparator bench stopped on a metastable SR latch

## What failed
In the first 30-sample mismatch run at slow, one step of the offset search in sample 6 stopped
with "Timestep too small" at the first clock edge (2.016 us, trouble with node clk). The step
then read no q, and the sample was voided.

## Cause
Each step of the search starts a new transient from an operating point. With clk low the SR
latch holds whatever it had, so the operating point is free to land on its metastable point.
In sample 6 it did (q at 0.297 V, qb at 0.289 V), and the solver failed when the first decision
pulled the latch off that point.

## Fix
Both comparator benches now start the SR latch from a defined state with `.ic v(q)=0 v(qb)={vdd}`.
The circuit is unchanged, since the first decision of every phase 1 sets the latch in any case.
The rerun of all 30 samples at slow completed.
