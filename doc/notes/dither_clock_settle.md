<!-- ---------------------------------------------------------------------------
dither_clock_settle.md    dith settling late behind the clock input stage
---------------------------------------------------------------------------- -->
# dith settling late behind the clock input stage

## 1. Failure

With one input stage for the whole gate (2.4/1.2 um, then 8/4 um), dither_gate_tb.sp at the slow
corner gave settle_ps = 310.8, against 250 ps (30 % of the 833 ps period at 1.2 GHz). It had been
220.8 ps with the gates on osc. The first, smaller stage (1/0.5 um, then 5/2.5 um) had put 124 ps
between osc and clock even at typ.

## 2. Cause

The bench drives osc from a ring-stage inverter, whose rise takes 100 to 130 ps at slow. The two
inverters then put 137 ps between the osc rise and the clock rise, and the path from the clock
through eval4 and dith_bar to dith needs about 170 ps more. With the gates on osc the flops
began to switch early on the slow osc edge, so that path had cost less.

## 3. Fix

The dith flop has its own input stage, skewed towards the rising edge: a first inverter with a
low threshold (XMc5, XMc6) and a second one with a strong pull-up into 8 um of gate (XMc7, XMc8).
Its clock rises about 90 ps after osc at slow, about 60 ps ahead of the accumulator clock, which
widens the hold margin of the dith flop. In a short run of the same bench at slow (frac = 1 and
15) carry4_bar settled at least 249 ps before that rise. The fall of this clock is slow and
untimed, and the scratch deck of dither_clock_load.md showed no glitch on dith at typ, slow or
fast. The flop also has its own evaluate foot (XM144), and its output stages are wider (XM112,
XM128, XM129, XM133, XM142, XM143).

The table gives dither_gate_tb.sp (schematic) before and after. Every count is exact at every
corner listed. This fix costs five devices, and the gate has 152 in all.

| Corner | settle_ps before | settle_ps after | power_mw before | power_mw after |
|---|---|---|---|---|
| typ | 157.4 | 168.6 | 0.118 | 0.257 |
| slow | 220.8 | 233.0 | 0.102 | 0.222 |
| fast | 114.9 | 125.5 | 0.139 | 0.302 |
| slow, -40 °C, 1.14 V | 228.6 | 239.6 | 0.099 | 0.219 |
| fast, 105 °C, 1.14 V | not run | 158.0 | not run | 0.254 |

The margin at slow and cold is 10 ps.
