<!-- ---------------------------------------------------------------------------
model_relock_lock_flag.md    lock flag back before relock in the model
---------------------------------------------------------------------------- -->
# Lock flag back before relock

## 1. Failure

With a restart error of 5 ps (synthetic table, restart latency 5 ps, divider delay 0, run on
2026-12-22 at 05:17 with `python3 model/run_model.py`, model), three relock cases at N = 20 failed.
At the search's own code with +0.5 fine step of drift the lock flag rose six cycles after the wake,
the 4-cycle mean then reached 27.6 ps with the flag up, and the specification's lock came 41.5
cycles after the wake request. At fine 61 with +0.5 and −0.5 fine step of drift the mean reached
52.4 and 41.7 ps with the flag up, and lock came after 53.5 and 34.5 cycles. The other 15 cases relocked in 4.5 to 5.5
cycles.

## 2. Cause

The lock detector keeps its lock register through standby: in the case at fine 61 it stayed high
from the standby write (cycle 807) through the wake (cycle 824) with active low. The relock gear
ends at its first sign change and hands over to the narrow gear whenever that register is high,
and the lock output follows it as soon as the relock gear ends. The narrow gear's kick of 1 LSB
cannot then remove what is left of half a fine step of drift, so the phase climbs for several
windows with the flag up.

## 3. Fix

The fix lies in the logic: a lock judged afresh after each wake (the lock register cleared in
standby), so that the relock gear hands over to the tracking gear and the flag waits for a full
judgement. The model's cases stay as they are and will show the change.
