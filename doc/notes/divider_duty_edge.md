<!-- ---------------------------------------------------------------------------
divider_duty_edge.md    div_clk duty on the 40 % limit at N = 20
---------------------------------------------------------------------------- -->
# div_clk duty on the 40 % limit at N = 20

## 1. Failure

With the first retime function, mod3 + state3 state4_bar, div_clk was high for 8 of 20 osc
cycles. The scratch bench at typ, 800 MHz, N = 20 measured a duty of 39.9999 %, below the 40 %
limit by the difference of the rise and fall delays.

## 2. Cause

The Vaucher chain puts all swallowed cycles next to the end of its cycle, so a function of the
cell states can only stretch div_clk by a fixed count or by the full N - 16. With the rise fixed
seven cycles before the end of the cycle, which the deterministic restart needs, no function of
up to three product terms of two literals gives more than 8 cycles high at N = 20.

## 3. Fix

The retime function is now mod3 + state4_bar (state2 + state3), found by an exhaustive search of
sums of up to three products against a cycle model of the chain. The duty is 50.0 % at N = 16 and
20 and at most 58.3 % at N = 24 (schematic, divider_tb.sp at typ). The gate costs two devices more.
At N = 28 to 31 div_clk has two pulses per period, so those codes are not usable.
