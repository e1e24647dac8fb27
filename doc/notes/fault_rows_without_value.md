<!-- ---------------------------------------------------------------------------
fault_rows_without_value.md    circuit faults whose rows gave no value
---------------------------------------------------------------------------- -->
# Circuit faults whose rows gave no value

## 1. Failure

In the CI run started 2026-12-22 18:05 UTC the faults stage failed on both circuit faults. Under
bias_pd_wrong_line the standby bench found no operating point at typ, so standby_current gave no
value. Under bbpd_divided_ramp_width every cold start of the model missed the lock window, the
model runner exited 1, and cold_start gave no value. The fault check counts a fault as caught only
when its row goes from a met value to a missed one.

## 2. Cause

With XM15 of dco_bias on vbp, vbp fights XM16 in standby and vbn loses its pull-down. Newton
iteration, gmin stepping and source stepping all fail, and so does ngspice's transient operating
point at its default of 100 ns steps over 10 us.

The model runner treated a case that ran to its end without lock, and any assertion of the model,
as a failed run. Its reference spur case also let the lock test's own error escape, so the runner
stopped with a traceback.

## 3. Fix

The standby deck sets `optran 1 1 1 1n 200n 0`, a transient operating point of 200 ns in 1 ns
steps, which ngspice uses only after the other three methods fail.

The runner now tells a stopped model run, which still fails it, from a case that ran to its end.
A cold start or relock that never locks gives the length of its run (30 us and 200 cycles), which
no row allows. Assertion failures are counted over every case and printed as
model_assertion_failures, held at 0 by the project row model_assertions. A row whose cases could
not all be measured is left unprinted and named by the bench, so sign-off reads no value there.

## 4. Figures

Each run is one `signoff sim` at typ on 2026-12-22, on the schematic, on a copy of the project
with the fault's patch applied where one is named.

| Bench | Patch | Started (UTC) | Figures |
|---|---|---|---|
| standby | none | 20:38 | standby_current_ua 2.6877, bias_wake_ns 7.5849 |
| standby | bias_pd_wrong_line | 20:38 | standby_current_ua 4048.46 (at most 20), bias_wake_ns 4.850 |
| model | none | 20:42 | cold_start_us 10.441, relock_cycles 10.5, bandwidth_mhz 3.235, model_assertion_failures 0 |
| model | bbpd_divided_ramp_width | 20:58 | cold_start_us 30.095 (at most 20), relock_cycles 200.5, model_assertion_failures 11261, no ref_spur_dbc |

## 5. The detector's bracket

In the CI run started 2026-12-22 23:30 UTC (commit a3900ce), with the leg bias that tracks the
ring's speed, bbpd_divided_ramp_width was caught at typ and fast (cold_start 30.012 and
30.747 us) but not at slow. There the patched detector's offset lay beyond the detector deck's
bracket of 50 ps either side of zero skew, every one of its 12 decisions read late, and the model
bench stopped before the model ran. The deck now runs its bisection again in a bracket of 200 ps
either side, with two more bisections, where every decision of a history falls on one side.
The first bracket's runs are unchanged, so the detector's figures without a fault are the same.

| Bench | Patch | Started (UTC) | Figures |
|---|---|---|---|
| model, slow | none | 00:40 | detector_offset_ps 0.586, cold_start_us 10.637, relock_cycles 4.5 |
| model, slow | bbpd_divided_ramp_width | 00:48 | detector_offset_ps -51.556 (second bracket), cold_start_us 30.661 (at most 20), relock_cycles 200.5, model_assertion_failures 11266 |
