# "Timestep too small" on clk in mismatch samples

## What failed
In the whole signoff run, 3 of the 30 slow mismatch samples of the doubler bench and one sample
of the comparator mismatch bench with the planted offset fault stopped with "timestep too
small, trouble with node clk". The doubler bench then ran at reltol 1e-3. Back at the project's
1e-4, one sample in six still stopped at 41 us. The fault's rerun gave no value in that sample,
so the fault was not counted as caught.

## Cause
The failures sit at a latch or doubler edge a few tens of ns after a clock edge. Rerunning the
two failing samples directly, abstol at 100 pA and trapezoidal integration each removed both
stops, a vntol of 10 uV removed only the doubler one, and gmin and maxord removed neither. We
take it that the Newton iteration there cannot meet the 1 pA absolute current tolerance. The
edge currents are in the uA range, and 1 pA asks for a relative accuracy of 1e-6, far tighter
than reltol.

## Fix
The comparator, comparator mismatch and doubler benches set abstol to 100 pA (1e-4 of the edge
currents). A rerun of the failing samples passed, the 30 doubler samples at slow ran without a
stop, and the planted fault failed the errors row in all 30 samples. The modulator bench keeps the
default abstol, because charge errors of the integrators scale with it, and it has not stopped at
any corner at reltol 1e-4.
