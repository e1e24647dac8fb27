<!-- ---------------------------------------------------------------------------
behavioural_dither_step.md    loop on the fitted DCO with its dither step
---------------------------------------------------------------------------- -->
# Loop on the fitted DCO with its dither step

## 1. Failure

The loop runs in this note use the behavioural DCO and divider with the receiver and detector as
schematics. Fitted to the DCO bench at typ with the dither step that the DCO schematic shows, the
loop does not lock. The run (benches/loop_behav.py at typ, the DCO bench's period table, restart
latency 737 ps, dither step 43 fine steps, 56 cycles) swings between -1268 and +1204 ps and ends
with a 4-cycle mean of -425.9 ps. The cycle-to-cycle jitter of the behavioural osc over the last 16
reference cycles is 161.6 ps.

## 2. Cause

The DCO bench's dither transient at coarse 4, fine 36 (schematic, typ) gives a period of 1325.0 ps
against 1249.2 ps without the dither cell, and the fine codes either side are 1.76 ps apart. The
dither cell therefore adds 75.9 ps, 43 fine steps, where Fretick architecture, section 3, asks for
one fine step within 10 %. Every carry of the dither gate then moves the divided edge by tens of
picoseconds and the integral cannot hold the phase.

## 3. Fix

The behavioural DCO takes the dither step as a share of the local fine step (DITHER_LSB), so it
follows the schematic once the dither cell is one fine step. The loop on the same table with the
dither step at one fine step locks at cycle 32 (same bench and corner). The DCO bench stopped at typ
on a non-monotonic fine code in band 4 before it printed its dither figure, and the step above was
read from its dither transient.
