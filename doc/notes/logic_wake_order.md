<!-- ---------------------------------------------------------------------------
logic_wake_order.md    ring restarted before its bias had woken
---------------------------------------------------------------------------- -->
# Ring restarted before its bias had woken

## 1. Failure

A wake cleared pd and raised run at the same fall of ref_clk, so the ring restarted at the next
rise, about 11.7 ns after pd reached the DCO, as the design review found. The bias wakes in
15.02 ns at ss, 1.14 V, −40 °C (standby bench, 2026-12-23 06:42 UTC, schematic). The replica's
lines wake later still, and its first ref_late rise after a wake came 1567.67 ps after the restart
rise at fast_wcs, against about 900 ps when settled (wake bench, CI run started 2026-12-23
13:09 UTC, schematic).

Two more paths raised run with the bias not yet on. A loop run or closed by hand after run was
written low in standby mode raised run at the fall of pd. A start written in freeze mode while in
standby raised run and left pd high, so the ring would run with its bias off.

## 2. Cause

The sequencer raised run in the same branch that cleared pd, to keep relock short, for a bias that
settles within half a reference cycle. Half a cycle is the limit that bias_wake holds at the five
corners, and the bias misses it at ss, 1.14 V, −40 °C, which no corner names. The replica's lines
take longer than the bias.

## 3. Fix

Every path that clears pd now raises run one fall later at the earliest. The wake, the start in
freeze mode and the loop run by hand clear pd and set a flag that raises run at the next fall, and
a search already waited one fall before its first window. The ring thus restarts one and a half
reference cycles after the wake request. The decisions before the restarted ring's first
divided edge were already discarded, because active needs run and one fall after run rises.

The logic bench gained cases for the wake, a start from standby, a search started again after a
standby aborted it, a start in freeze mode from standby and a loop closed by hand from standby.
Each checks that pd is low for a whole fall before run rises, that active stays low until the
first divided edge's decision, and that the codes hold until then. The bench's synthetic bias
wakes in one reference cycle, so the model's DCO also fails a restart at the fall of pd.

On the sequencer before the fix, the logic bench failed 10 checks in the two wake cases, the start
in freeze mode (a restart with pd = 1) and the loop closed by hand (2026-12-24 02:13 UTC, model on
synthetic figures). With the fix it passes all 24 cases (02:12 UTC). Relock, counted from the wake
request, rose from 4.5 to 5.5 cycles at typ and at fast_wcs (model bench, `signoff sim
signoff/fretick.toml model`, 2026-12-24 02:03 and 02:07 UTC, model on the schematic's figures),
and the sequence bench's worst relock from 5 to 6 cycles (`python3 model/tune/run_relock.py`,
02:13 UTC, model).
