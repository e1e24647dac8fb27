<!-- ---------------------------------------------------------------------------
model_restart_error.md    restart error beyond the trim in the model
---------------------------------------------------------------------------- -->
# Restart error beyond the trim

## 1. Failure

With the synthetic table and parameters (restart latency 876 ps, divider delay 150 ps, the DCO
bench's latency at typ), no cold start case and no relock case of the model locked
(`python3 model/run_model.py`, run on 2026-12-22 at 05:16, model, synthetic table, RTL at commit
f0e5584). At N = 20 the band search found coarse 7 and fine 32, the loop locked near cycle 500, and
each trial restart of the trim then began with the divided edge 886 to 1029 ps late. The trim offset ran to its limit of
−64 LSB without removing that error, and the loop closed after it with 884 ps of error. The last
4-cycle means of the six cold starts lay between −2404 and 2340 ps after 1200 cycles.

## 2. Cause

A restart at a reference rise puts the first divided rise one window plus the restart latency
plus the divider's delay after that rise, about 1.03 ns late for a ring at the right frequency.
The trim's one-window offset of at most 64 LSB moves the first window by about 4 fine steps for N
cycles, near 144 ps at N = 20 and a 1.8 ps fine step, so it covers only mismatch. The design review
(case C3) puts the detector's reference through a replica of the restart and divider path, which
the analog blocks do not have yet. The logic's own sequence bench assumes that replica.

## 3. Fix

The replica belongs in the analog path (Fretick registers, section 7, says the same), and the model
then needs its delay as a key of its own, so that the phase error is taken after it. With the
restart error at 5 ps (restart latency 5 ps, divider delay 0, the same table), the model's cold
start locks in 9.9 to 10.6 µs in all six cases, and all 18 relock cases lock 4.5 cycles after the
wake request (run on 2026-12-22 at 05:20, model, synthetic table, RTL at commit d9322d2). With the
RTL at commit 153705d (run at 05:26), 17 of them lock in 4.5 to 5.5 cycles and one in 9.5, as the
design note on the lock flag back before relock gives. With the RTL at d9322d2 and the 876 ps latency, the cold starts reach lock only after 18.1 to 22.4 µs with the
lock flag up far from lock, and no relock case passes. Until the replica exists, the model's cold
start and relock rows fail.

The replica is now built (blocks/restart_replica.sp), and the model takes its delay as
replica_delay_ps, with the phase error read at ref_late. With the model bench's typ table and
parameters (`signoff sim signoff/fretick.toml model --corner typ`, started 2026-12-22 16:44 UTC,
schematic: replica_delay_ps 1123.8 against a restart latency of 907.0 ps and a divider delay of
224.0 ps) and stand-in values code_latency_cycles 3 and bias_wake_ns 5 for the two keys the bench
cannot use yet, the six cold starts locked in 10.24 to 10.41 µs and all 18 relock cases in 4.5
cycles (model/run_model.py, 16:49 UTC, model). The rows stay pending until those keys are measured.
