<!-- ---------------------------------------------------------------------------
replica_cold_restart.md    restart residual beyond the trim at slow and cold
---------------------------------------------------------------------------- -->
# Restart residual beyond the trim at slow and cold

## 1. Failure

At ss, 1.14 V, −40 °C the restart residual (first divided rise less the ref_late rise one window
on, at a ring of the settled period) was −251.2 ps at N = 20, beyond the restart trim's reach of
about ±140 ps (`signoff sim signoff/fretick.toml replica --corner slow --at temp=-40`, started
2026-12-22 16:17 UTC, schematic). The DCO reaches no code of 800 MHz there, so the bench ran at
coarse 15, fine 32, with a settled period of 1457.3 ps. A scratch restart deck of the same blocks
at coarse 15, fine 0 (1407 ps, run 15:08 UTC, schematic) gave −256 ps.

## 2. Cause

In the scratch run the replica's own path tracked the restart path within 33 ps. The rest came
from the ring: its first 20 periods after the restart were 288 ps shorter in sum than 20 settled
periods, as the
bias settles after the restart with all four coarse bits on (design notes on the restart bias
kick and the restart settling). Where a code near the target lies inside the range, that window
error was −22.5 to +8.3 ps (scratch runs at typ with N = 16, 20 and 24, at slow, and at ff, 1.14 V,
105 °C, 2026-12-22 15:06 to 15:20 UTC, schematic).

## 3. Fix

None yet. The window error belongs to the ring at coarse 15 and the slow, cold bias, and it goes
with the missing range at this crossing (rows range_high_slow_cold and
band_overlap_slow_cold). The residual at the crossing is to be read again once the DCO reaches
800 MHz there.
