<!-- ---------------------------------------------------------------------------
divider_restart_count.md    first divided edge one period early after a restart
---------------------------------------------------------------------------- -->
# First divided edge one period early after a restart

## 1. Failure

After a restart the transistor divider launched its first div_clk rise at osc rise N, where the
model's and the behavioural divider launch it at rise N + 1, one window after the rise that
starts the ring. The first divided edge then lay the restart latency plus the divider's delay less
one osc period after the reference rise one window on: −179 ps at typ, +126 ps at slow and
−428 ps at fast at N = 20 (scratch restart deck of the DCO with its next stages, schematic,
2026-12-22 15:00 to 15:05 UTC). A replica in the detector's reference path can only delay, so it
could not have matched a negative error, and the error moved with N through the osc period.

## 2. Cause

The load state that run = 0 holds is one count short of the model's. The divider's own bench
counted N rises to the first divided edge, and the model took N + 1 without a check between them.

## 3. Fix

A count flop, clocked at osc falls, now releases the load state and gates the divider's clock. Its
master opens at the first osc rise after a restart, so that rise is not counted, and the first
div_clk rise follows rise N + 1, one window plus the restart latency and the divider's delay after
the releasing reference rise, as in the model. The same flop takes the realign hold, so a
realign also leaves the load state with the clock low. The clock gate adds about 50 ps to the
divider's delay (235 ps at typ and 326 ps at slow, divider block bench, N = 20, 800 MHz, run
2026-12-22 15:19 UTC, schematic), which the restart replica copies. The divider still divides by
N exactly at 1.2 GHz at typ and slow (N = 16 and 24 in the same runs). The measure of the restart
residual refuses a first divided edge after any other osc rise than N + 1.
