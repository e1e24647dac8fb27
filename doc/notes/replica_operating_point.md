<!-- ---------------------------------------------------------------------------
replica_operating_point.md    restart replica without an operating point
---------------------------------------------------------------------------- -->
# Restart replica without an operating point

## 1. Failure

With the fine bank copy in place and the pd gate on arm, the replica bench's first run failed at
typ with "Transient op failed, timestep too small" (`signoff sim signoff/fretick.toml replica
--corner typ`, started 2026-12-23 04:40 UTC, schematic).

## 2. Cause

While armed, with ref_clk low and ref_late low, the copy's hold node is driven by nothing: XMr1 is
off with arm high, XMr2 with ref_clk low and XMkeep with go low. Its level at the operating point
was left to leakage and the 1 Tohm shunt, and the solution moved with devices that carry no current
there. In scratch copies of the band run at typ (04:47 to 04:53 UTC, schematic) the operating point
was found with the former replica and with the former replica plus the new bank, and not found with
the pd inverter and its retime hold removed, whether or not an ungated keeper was added; with the
inverter kept and the keeper added it was found.

## 3. Fix

XMkeepp and XMkeepr hold hold high while go is low and ref_clk is low, which is the armed state, so
the copy has one operating point. XMkeepr opens as ref_clk rises, so the keeper never fights XMr2.
The pd inverter and XMps3 stay. The keeper's gate couples go to hold and slows the fall of hold,
which moved the replica's delay by +43 ps at N = 20, fine 32, coarse 4, from 1113.1 ps (replica
bench at typ, started 04:31 UTC, former replica) to 1156.4 ps, and the residual there from +38.7 to
−4.0 ps (scratch point of the replica bench's deck at typ, 05:12 UTC, schematic). That shift centres
the residual over N.

The keeper did not make the bench deck's operating point certain. After it, the band run at coarse
2, fine 62 failed at typ in the same way (same command, started 05:43 UTC, schematic), with ngspice
naming the run pin's buffer as the node in trouble. The replica bench now falls back on a 200 ns
transient in 1 ns steps where Newton, gmin and source stepping fail, as the standby bench does.

## 4. Correction

The deck's `optran 1 1 1 1n 200n 0` skips Newton, gmin and source stepping, so the transient is
the operating point of every run of the bench, not a fallback. Newton's own state gives other
residuals (Open items in detail, section 13). Since 2026-12-23 the bench's band runs, which read
only settled periods, try Newton first.
Since the stopped state was held (design note on the stopped state), every run of the bench starts
from Newton's operating point and the transient is gone.
