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
Schmitt node faster but the output 30 ps later, and was taken out. Feedback of the Schmitt stage
taken from a buffered copy of its node, tried at typ in a scratch copy of the receiver bench, raised
the hysteresis to 250 mV and the delay on 0.6 V edges to 1119 ps, and was not kept. The delay limit
is met on 100 ps edges (123 to 256 ps over the corners and their crossings, Crossings of the
corners, section 3.1). The delay is common to the whole loop, so it only moves the output phase
against ref_in. The hysteresis spreads by two to one over the ranges, so half of it at 0.24 V/ns
exceeds 300 ps when cold, and the plan must change the receiver or its budget.

## 4. Budget

The plan's budget on 2 ns edges is now 1.5 ns, and what the slow edge adds as jitter belongs to
the random-jitter estimate (design review, finding M11). The receiver bench gives at most 825 ps
rail to rail and 1296 ps at 0.6 V peak to peak on 2 ns edges, both at ss, 1.14 V, -40 C, so the
receiver meets the new budget at every corner and crossing (runs started 2026-12-23 04:56 to 05:08
UTC, schematic, Crossings of the corners, section 3.1). The delay on 0.6 V edges of 100 ps misses
the 300 ps when slow (design note on the receiver delay on 0.6 V fast edges).
