# Start state lost with the extracted integrator1

## What failed
The modulator, gate stress and integrator benches started C1 and C2 with `.ic` on the
integrator outputs and on the inner node of each cap_cmim (for example xint1.xc1p.1), under
`uic`. In the extracted integrator1, C1 is 16 units that Magic numbers anew with every
extraction, so those inner nodes no longer exist. ngspice only warns that the `.ic` is ignored,
and under `uic` each unit then starts at 0 V. The kit's cap_cmim has 55 mOhm in series with its
core, so the output node follows the core within the first step and C1 starts empty.

Dropping `uic` so that the operating point sets the inner nodes did not help in the modulator
bench. With the supplies ramping from 0 V, and also with them at full value from the start, the
operating point failed in gmin and source stepping, and ngspice's transient fallback left the
outputs at 0.111 V where 0.17 V was asked.

## Cause
The start relied on instance names inside the kit's capacitor subcircuit, which the extracted
netlist does not keep, and on an operating point that the whole modulator, with its latches and
pumps, does not reach.

## Fix
- The modulator and gate stress benches hold the four integrator outputs at their start values
  through bench NMOS switches (1 um by 0.13 um, gate at 1.2 V through 1 kOhm) until the clock
  runs, and then open them with the gate at -0.3 V. The run stays under `uic`. In a 24-cycle copy
  of the modulator bench at tt (`signoff sim`, blocks from their schematics) the outputs sat
  within 0.3 mV of their set values before the release and moved by 0.2 and 0.8 mV at it.
- The integrator and integrator1 benches, which have stand-in phases and no doublers, reach an
  operating point with `.ic` on the outputs and on the stack middles (xint1.sap_t and
  xint1.san_t), so they run without `uic`.
  Both benches print start_error, the distance of v1 from vdd/4 at the start, and void their
  figures when it exceeds 1 mV, since a transient fallback of the operating point would not
  hold the `.ic`.
