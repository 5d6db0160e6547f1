# Planted offset fault voided the run instead of counting errors

## What failed
With the planted input-device fault applied, the mismatch bench printed no figure. Signoff
voided each sample because the crossing measures of q found nothing, so wrong_decisions was
never judged even though the latch state was wrong.

## Cause
The decision-time measures looked for q crossing 90% (rising) or 10% (falling) after the clock
edge. A comparator stuck at one decision never crosses, and a failed measure that later lines
use voids the run.

## Fix
Both benches now read q at the clock edge and at the end of phase 1 (1.9 us later), which
always succeeds. A crossing is measured only when q starts on the wrong side and ends on the
right one, so that measure always finds its crossing. Every other case keeps the 10 us
sentinel, and wrong_decisions comes from the end-of-phase state alone. With the fault the bench
now prints wrong_decisions = 1 and decision_ns = 10000 in each sample.
