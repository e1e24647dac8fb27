<!-- ---------------------------------------------------------------------------
standby_wake_operating_point.md    wake deck without an operating point when cold
---------------------------------------------------------------------------- -->
# Wake deck without an operating point when cold

## 1. Failure

Once the standby, wake and replica benches took Newton's operating point in place of a 200 ns
transient from zero, the wake deck at ss, 1.14 V, −40 °C (project row wake_residual_slow_cold)
found no operating point: dynamic and true gmin stepping and source stepping failed, and the
transient's own operating point ended in "timestep too small" at node ref_pad (`signoff sim` of a
scratch configuration with the wake and standby benches, wake at slow with temp = −40, started
2026-12-24 04:04 UTC, schematic). The row had not been run at that crossing before.

## 2. Cause

The same as in the DCO bench when cold: at the cold corner the leakage that otherwise defines the
nodes without a DC path is smallest, and Newton has no unique solution to converge to. The replica
bench already set the DCO bench's fix; the standby and wake decks did not.

## 3. Fix

Both decks set `.option rshunt=1e12`, a 1 TΩ path from every node to ground, which leaks about
1 pA. The wake deck then ran at that crossing (started 04:09 UTC, schematic): wake_residual
−13.5 ps, and the standby deck there gave bias_wake 14.91 ns (pending item
bias_wake_cold_crossing) and a leg ripple of 0.019 %. In the CI run started 04:20 UTC both decks
ran at every corner and crossing with it.
