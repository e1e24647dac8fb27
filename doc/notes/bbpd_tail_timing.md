<!-- ---------------------------------------------------------------------------
bbpd_tail_timing.md    detector flip moved 6 ps between corners
---------------------------------------------------------------------------- -->
# Detector flip moved 6 ps between corners

## 1. Failure

With the two compared ramps and the amplifier clock each from an inverter pair of their own, the
flip was at -0.06 ps at typ and +5.7 ps at slow (benches/blocks/bbpd_tb.sp, schematic). At the slow
flip the ramps at the amplifier inputs were 2.6 ps apart, against -2.2 ps at typ.

## 2. Cause

The clock pair drove the tail, four precharge devices and the delay line, so the tail turned on
with the ramps or after them. The ramps had then mostly reached the rail, and the decision was left
to charge sharing between the tail and the side nodes, which the smallest asymmetry steers.

## 3. Fix

The amplifier takes pMOS inputs and a tail clocked by one inverter from ref_clk, while each ramp
passes three inverters. The tail is fully on and the reset devices are off about 25 ps before the
ramps arrive (typ). The next failure was the latch load in the note on the detector's latch.
