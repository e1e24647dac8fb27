<!-- ---------------------------------------------------------------------------
divider_clock_load.md    osc edges moved by the divider's count
---------------------------------------------------------------------------- -->
# Osc edges moved by the divider's count

## 1. Failure

In the transistor run of the loop bench at typ (800 MHz, N = 20) the cycle-to-cycle jitter at
clk_out was 15.1 ps peak to peak, against the specification's 8 ps, and the clk_out periods
repeated with the divider's count of 20 even in windows without a dither pulse. A scratch deck
holds the DCO at coarse 5, fine 52 and dith 0, loaded by the divider (N = 20), the dither gate at
frac = 0 and clk_buf into 200 fF. At typ it gave the figures below (schematic). The ring node was
flat, so the pattern arose at osc and grew in clk_buf.

| Node | Successive period differences, peak to peak |
|---|---|
| clk_out | 8.87 ps |
| osc | 4.60 ps |
| ring2 | 0.04 ps |

## 2. Cause

Ten clocked gates of cell 1 and the retime flop, 12 um of width in all, were driven by osc. The
capacitance of a gate follows the state of its channel and of the nodes it drives, and those
change with the count, so the load on osc differed from cycle to cycle. Successive osc periods
differed by up to 2.3 ps, and the changing slope of osc moved the delay of clk_buf over a range of
2.2 ps across the count. At frac = 0 the accumulator of the dither gate holds still, so this
pattern is the divider's alone.

## 3. Fix

Two inverters (XMc1 to XMc4) now drive a clock net for the clocked gates, and osc sees 3 um of
gate whose load is the same in every cycle. The cells keep their timing relative to each other, because
every clocked node moves with the new net. With the dither gate fixed in the same way, the scratch deck gives
0.10 ps peak to peak at clk_out for frac = 0 at typ, 0.01 ps at slow and 0.15 ps at fast, against
8.87, 11.16 and 6.71 ps before (schematic). The osc edge is faster too, with a 10 to 90 % rise of
75 ps instead of 116 ps at typ, because the total gate load on osc fell from 37 um to 12 um. The
fix costs four devices (118 in all) and 0.06 mW.

The input stage adds 54 to 99 ps to the delay from osc to div_clk. The behavioural settling run
of the loop bench uses a fixed divider delay of 150 ps, which is now 4 ps off the schematic at
fast, 58 ps at typ and 139 ps at slow. The table gives the block bench (divider_tb.sp,
schematic) before and after. The ratio and restart count are exact in every case.

| Corner | delay_ps before, N = 20 | delay_ps after, N = 20 | duty at N = 20, 16, 24 after | power_mw after |
|---|---|---|---|---|
| typ | 136.7 | 208.3 | 50.0, 50.0, 58.4 % | 0.124 |
| slow | 189.5 | 288.3 | 50.0, 50.0, 58.4 % | 0.107 |
| fast | 99.5 | 153.5 | 50.0, 50.0, 58.3 % | 0.148 |

At the crossings of the ranges (slow process at -40 °C and 1.14 V, fast process at 105 °C and
1.14 V) the same bench after the fix gives delays of 281.3 and 193.6 ps, exact ratios and restart
counts, and duties within 49.9 to 58.4 %. The crossings were not run before the fix.
