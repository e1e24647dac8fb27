<!-- ---------------------------------------------------------------------------
dither_clock_load.md    osc edges moved by the accumulator state
---------------------------------------------------------------------------- -->
# Osc edges moved by the accumulator state

## 1. Failure

The scratch deck of divider_clock_load.md (DCO at coarse 5, fine 52, divider at N = 20, dither
gate, clk_buf into 200 fF, typ, schematic) gave 6.45 ps peak to peak of successive clk_out period
differences at frac = 8. Only about 2.5 ps of that is the dither cell, which the ring node shows
as a clean alternation from cycle to cycle.

## 2. Cause

Nineteen clocked gates of the accumulator and the dith flop, 23 um of width in all, were driven
by osc. Their capacitance follows the accumulator state, so the load on osc changed with the
fraction pattern as well as with the divider count.

## 3. Fix

Two inverters (XMc1 to XMc4) drive a clock net for the accumulator, and the dith flop has a second
pair of its own (XMc5 to XMc8, see dither_clock_settle.md). osc sees 6.6 um of gate whose load is
the same in every cycle, and the accumulator's input stage costs four devices. The table gives the
scratch deck (schematic) before and after both fixes, as successive clk_out period differences,
peak to peak. The same codes run at 801 MHz at typ, 695 MHz at slow and 734 MHz at fast.

| Corner | frac | Before | After |
|---|---|---|---|
| typ | 0 | 8.87 ps | 0.10 ps |
| typ | 8 | 6.45 ps | 1.78 ps |
| slow | 0 | 11.16 ps | 0.01 ps |
| slow | 8 | 7.04 ps | 3.03 ps |
| fast | 0 | 6.71 ps | 0.15 ps |
| fast | 8 | 7.06 ps | 0.94 ps |

What remains at frac = 8 is the dither cell, and the divider count no longer shows in it. At typ
its static step at this code is 1.34 ps (dith held high through 1 kohm, same deck). Dithered, the
two periods of a pair differ by 0.86 ps, against 1.20 ps before the fix, because the split of the
step between them depends on where in the ring cycle dith switches. The two-period mean is about
half the static step in both cases.
