<!-- ---------------------------------------------------------------------------
dco_bench_sample_operating_point.md    mismatch samples whose band deck found no operating point
---------------------------------------------------------------------------- -->
# Mismatch samples whose band deck found no operating point

## 1. Failure

In `make dco-mismatch CORNER=fast AT='vdd=1.14 temp=-40'` (schematic, started 2026-12-24 at 03:12
UTC, commit 4bc16f6) sample 20 gave no figures. Its band 15 and band 2 decks ran, and its band 1
deck stopped before the transient began. ngspice's gmin and source stepping both failed, and the
transient operating point ended with "timestep too small, trouble with node c0". The bench failed
with that log named, and the page lists the sample as not measured, so the run's 19 other samples
stand and the run does not pass.

In `make dco-mismatch CORNER=slow` (schematic, started 2026-12-24 at 03:26 UTC, commit b240c05)
sample 8 failed the same way in its band 15 deck, the first of its run, with "trouble with node p0",
a static divider pin. The runs at typ and fast_wcs (started 02:58 and 02:17 UTC) measured every
sample.

## 2. Cause

Not found. At ff the band 1 deck differs from band 2's in its coarse code, with c0 high through
its 1 kΩ source resistor, and in its step and slot lengths, and the same sample's decks for bands 2
and 15 found their operating points. Both nodes named are pins driven through 1 kΩ from a source,
so the node that ngspice names need not be the one that does not settle. The band 15 deck of
slow sample 8, rerun alone, failed again (2026-12-24 03:41 UTC), and so it did with more iterations
and steps for the operating point (itl1 1000, itl6 200, gminsteps 100, 03:42 UTC).

## 3. Fix

None yet. The decks of the failed runs are kept under build/ of the worktree. The next step is a
start from a ramped supply, and a search for the node whose state the solver cannot settle.
