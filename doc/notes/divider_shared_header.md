<!-- ---------------------------------------------------------------------------
divider_shared_header.md    cell 1 flops evaluating twice per osc cycle
---------------------------------------------------------------------------- -->
# Cell 1 flops evaluating twice per osc cycle

## 1. Failure

The first divider netlist divided by 5 instead of 20 (scratch bench at typ, 800 MHz, N = 20).
state1 fell after each osc rise and came back high within the same high phase of osc.

## 2. Cause

The three TSPC flops of cell 1 shared one clocked pmos at the supply end of their first stages.
While osc was high that shared node and the first-stage node of mod1 stayed charged near vdd.
When state1 fell, its own pull-up stack connected that charge to state1_in, which rose to about
0.8 V, so the second stage discharged in the same high phase and the flop took a second value.

## 3. Fix

Each first stage has its own clocked pmos, placed next to its output, so that no charge from a
pull-up stack reaches the output while the clock is high. The second stages still share one foot,
which is safe because two of them connect only when both evaluate. The rerun (same bench) divides
by 20 with 139 ps from the osc rise to div_clk. The fix costs five devices.
