<!-- ---------------------------------------------------------------------------
bbpd_latch_load.md    detector flip set by the latch's last state
---------------------------------------------------------------------------- -->
# Detector flip set by the latch's last state

## 1. Failure

With the early tail, the flip was at -3.1 ps at typ and +3.8 ps at slow (benches/blocks/bbpd_tb.sp,
schematic), and the ramps at the amplifier inputs were equally far apart at each flip. The amplifier
itself was no longer symmetric.

## 2. Cause

The amplifier outputs drove the NOR latch directly. A latch input's capacitance depends on the state
the latch holds, and the operating point had left the latch metastable at typ and holding early at
slow. The two outputs were loaded unequally, by an amount that depends on the last decision, which
in the loop acts as hysteresis.

## 3. Fix

Each amplifier output now drives one small inverter, and the inverters drive a NAND latch, so the
amplifier sees equal loads whatever the latch holds. The bench now bisects the flip twice, with the
latch preset to each decision, and prints the difference as hysteresis_ps. The flip moved to
-0.25 ps at typ and -0.11 ps at slow.
