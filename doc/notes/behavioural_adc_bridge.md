<!-- ---------------------------------------------------------------------------
behavioural_adc_bridge.md    logic clocked twice on every reference edge
---------------------------------------------------------------------------- -->
# Logic clocked twice on every reference edge

## 1. Failure

The loop runs in this note use the behavioural DCO and divider with the receiver and detector as
schematics. In the first loop run on the behavioural DCO and divider (benches/loop_behav.py at typ,
synthetic table, 6 reference cycles), the logic trace showed two updates on every fall of ref_clk,
about 18 ps apart. The integral moved by twice its step in each window, and run rose one reference
cycle early, so the ring was released at the second rise of ref_clk instead of the third.

## 2. Cause

The adc_bridge that reads ref_clk and late had in_low = 0.4 vdd and in_high = 0.6 vdd. An input
between the two thresholds is given to the digital side as unknown, so each edge of ref_clk reached
Icarus as 1 to x to 0. Verilog counts both steps as a falling edge.

## 3. Fix

The bridge now has one threshold at vdd/2 for both directions, so its output is never unknown. The
rerun (loop_behav.py at typ, synthetic table, 6 cycles) showed one update a fall, run rising at the
second fall and an initial phase error of 312.0 ps. The logic's co-simulation wrapper now also keeps
each input at its last known level, so an edge counts once with either bridge.
