# Decimator flow: clock root over its fanout limit, and a slow detailed route

## What failed
The first run of the stock OpenROAD flow on the decimator ended with one violation: the clock
tree's root buffer drove 16 buffers, against the sg13g2_stdcell fanout limit of 8. The run also
took 27 CPU minutes for a block of 189 flip-flops, most of it in pin access during global and
detailed routing.

## Cause
Without a buffer distance, clock-tree synthesis left the first three levels of its H-tree
unbuffered on this small die, so the root buffer fed all sixteen leaf buffers. Pin access is
slow on the ihp-sg13g2 platform because its routing track pitches (0.48 and 0.42 um, the
reverse of the technology LEF's) do not divide the site width or row height, which leaves 755
of the 1,539 instances with a pin-access pattern of their own. Detailed routing then computed
pin access a second time.

## Fix
flow/decimator/config.mk sets CTS_BUF_DISTANCE to 40 um, which buffers every level, and passes
-no_pin_access to detailed routing, which reuses the access that global routing computed and
kept current. A stale access point would show as a routing DRC error, which the flow script
counts. The run now has no violation and takes 14.7 CPU minutes (`signoff sim` of the
decimator_flow bench, one thread), still over the 10 minutes planned for it.
