<!-- ---------------------------------------------------------------------------
dco_floating_switch_gate.md    restart switch gate left floating between edges
---------------------------------------------------------------------------- -->
# Restart switch gate left floating between edges

## 1. Failure

With a p-type restart switch driven straight from the hold node of the restart flop, the DCO
period at typ (scratch deck, c = 5, f = 31) stepped by +70 ps at a fall of ref_clk and by -60 ps
at the next rise, and drifted by about 1 ps a cycle in between.

## 2. Cause

The hold node is driven low only while ref_clk is high. During the low half of the reference it
floats, and the channel of the 20 um switch, which swings with ring1, couples into it. The gate
rose by up to 0.25 V, the switch resistance rose with it, and each rise of ref_clk pulled the gate
back to ground.

## 3. Fix

The switch is now an n-type device in the pull-down path of stage 1, driven by an inverter
(XMgo1, XMgo2) from hold, so its gate is held by a static driver. Hold itself now loads only
that inverter. The period no longer moves at reference edges.
