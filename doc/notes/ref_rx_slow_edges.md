<!-- ---------------------------------------------------------------------------
ref_rx_slow_edges.md    receiver delay on 2 ns edges
---------------------------------------------------------------------------- -->
# Receiver delay on 2 ns edges

## 1. Failure

The receiver's delay is within 300 ps on fast input edges, but not on slow ones. In
benches/blocks/ref_rx_tb.sp (schematic) the delay from the pad at vdd/2 to ref_clk at vdd/2 with
2 ns edges is 525 to 667 ps rail to rail and 788 to 955 ps at 0.6 V peak to peak, over the three
corners.

## 2. Cause

An input that must pass half the hysteresis beyond vdd/2 takes 140 ps on a rail-to-rail 2 ns edge and
280 ps on a 0.6 V edge. The Schmitt stage then regenerates slowly, because its loop gain near the
trip point is low, and the Schmitt node took about 290 ps from the trip point to vdd/2 at typ.

## 3. Fix

None within the hysteresis of at least 100 mV. A light first inverter and a chain of three made the
Schmitt node faster but the output 30 ps later, and was taken out. The delay limit is met on 100 ps
edges (111 to 251 ps over the corners). The delay is common to the whole loop, so it only moves the
output phase against ref_in.
