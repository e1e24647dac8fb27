<!-- ---------------------------------------------------------------------------
dco_cold_operating_point.md    DCO bench without an operating point when cold
---------------------------------------------------------------------------- -->
# DCO bench without an operating point when cold

## 1. Failure

In the CI run started on 2026-12-22 at 16:49 UTC, the first with the faster leg bias, the
retimed dither gate and the divider's realign ports together, the DCO bench at ss, 1.14 V,
−40 °C (project rows of the slow and cold crossing) stopped at band 15. ngspice found no operating
point: dynamic and true gmin stepping and source stepping all failed, and the transient's own
operating point ended in "timestep too small" at node c0. Each block had passed at that crossing
on its own branch. The receiver, detector, divider and standby benches were not affected, and the
restart replica's bench had met the same failure with its second bias core.

## 2. Cause

The blocks hold nodes that have no DC path to a supply while the ring is stopped: the dither
gate's dynamic stores and latch nodes, and the precharged nodes of the divider. With the
beta-multiplier cores at 0.6 µm, which have two stable states until the start-up acts, the
solver had no unique solution to converge to at the cold corner, where the leakage that otherwise
defines those nodes is smallest.

## 3. Fix

The DCO bench's deck now sets `.option rshunt=1e12`, a 1 TΩ path from every node to ground. It
leaks about 1 pA, far below the smallest bias current of the blocks. With it, the band 15
deck of the failed run found its operating point through dynamic gmin stepping, and the DCO bench
at ss, 1.14 V, −40 °C ran to the end (`signoff sim signoff/fretick.toml dco --corner slow --at
temp=-40`, started 17:16 UTC, schematic): fmin 373.43 MHz, fmax 778.96 MHz and 16.86 % of band
overlap, within 0.1 % of the figures of the faster bias's own branch (15:45 UTC).
