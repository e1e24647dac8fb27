<!-- ---------------------------------------------------------------------------
model_relock_lock_flag.md    lock flag back before relock in the model
---------------------------------------------------------------------------- -->
# Lock flag back before relock

## 1. Failure

With a restart error of 5 ps (synthetic table, restart latency 5 ps, divider delay 0, run on
2026-12-22 at 05:17 with `python3 model/run_model.py`, model, RTL at commit f0e5584), three relock
cases at N = 20 failed. At the search's own code with +0.5 fine step of drift the lock flag rose six
cycles after the wake, the 4-cycle mean then reached 27.6 ps with the flag up, and the
specification's lock came 41.5 cycles after the wake request. At fine 61 with +0.5 and −0.5 fine
step of drift the mean reached 52.4 and 41.7 ps with the flag up, and lock came after 53.5 and
34.5 cycles. The other 15 cases relocked in 4.5 to 5.5 cycles.

With the synthetic restart latency of 876 ps and the RTL at commit d9322d2 (run on 2026-12-22 at
05:20, model), every cold start reached the specification's lock, in 18.1 to 22.4 µs, but each
raised the lock flag seven times with the 4-cycle mean between −63 and −144 ps.

## 2. Cause

The lock detector keeps its lock register while the loop is open, through standby and the trim's
restarts: in the case at fine 61 it stayed high from the standby write (cycle 807) through the wake
(cycle 824) with active low. The lock output follows that register as soon as the relock gear ends,
whatever the phase is then. At f0e5584 the relock gear also handed over to the narrow gear on that
register, whose kick of 1 LSB could not remove what was left of half a fine step of drift.

## 3. Fix

In the logic, the relock gear now hands over to the tracking gear and the narrow gear waits for a
confirmed lock block (commit f56e501). With it, all 18 relock cases with the 5 ps restart error
relocked in 4.5 cycles and raised no assertion (run on 2026-12-22 at 05:20, model, RTL at commit
d9322d2). The flag itself still returns at the end of the relock gear without a fresh judgement,
which the cold starts with a restart error of about 1 ns show, and so does one relock case with
the RTL at commit 153705d (run at 05:26): at N = 20, the search's code and −0.5 fine step of drift,
the relock gear swung the phase from −29 to +37 ps, the flag rose with it, the 4-cycle mean reached
26.1 ps, and lock came 9.5 cycles after the wake request. The flag needs a lock block judged after
each restart before the output rises, in the logic. The model's cases stay as they are and will
show the change.

The lock output now also waits, after a wake or the trim, for a block of 16 windows judged in lock
after the relock gear has ended. The count of the block before the standby still stands at the
wake, because the codes are held, so one block after the wake can be judged. In the same model
run as above (2026-12-22 at 14:56 UTC, model, synthetic table, 5 ps restart error), all 18 relock
cases relocked 4.5 cycles after the wake request and no lock assertion was raised. The logic's
wake test now requires the flag to stay low for at least 16 windows after the wake.
