<!-- ---------------------------------------------------------------------------
dither_carry_ripple.md    lost dither counts at 1.2 GHz slow
---------------------------------------------------------------------------- -->
# Lost dither counts at 1.2 GHz slow

## 1. Failure

At the slow corner and 1.2 GHz (scratch bench), the accumulator lost its count. With frac = 7 it
gave 15 dith cycles in 32 instead of 14, with acc2 stuck low, and after a first resizing frac = 1
gave 3 in 32. At 800 MHz the same corner was exact.

## 2. Cause

The four-bit ripple carry, with the sum gates loading each carry node, settled up to 800 ps after
the osc rise: carry1 at 357 ps, carry2_bar at 547 ps, carry3 at 798 ps. A first-stage node that
must rise can only do so while osc is low, through four series pmos, so sum2 and sum3 missed the
next osc rise.

## 3. Fix

The carry gates were widened and the sum gates made small, bit 0 stores its complement so that
carry1 comes straight from a flop output, and the carry from bit 1 to bit 2 is registered. The
upper two bits then add that carry one cycle later. This is still a first-order sigma-delta of
frac/16: every window of 16 and 32 cycles from the second cycle after start holds exactly frac
and 2 frac dith cycles, as a cycle model shows for all 16 codes. The register costs seven devices.
The reruns (slow, 1.2 GHz, frac 1, 3, 7, 9, 13, 15) count exactly, with dith settled at most
210 ps after the osc rise.
