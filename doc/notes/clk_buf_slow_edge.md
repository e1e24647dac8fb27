<!-- ---------------------------------------------------------------------------
clk_buf_slow_edge.md    clock driver edge over 80 ps at slow
---------------------------------------------------------------------------- -->
# Clock driver edge over 80 ps at slow

## 1. Failure

The first driver, with a last stage of 10.8 um nMOS and 21.6 um pMOS, gave a 10 to 90 % rise of
80 ps at typ and 87 ps at slow into the 200 fF load (benches/blocks/clk_buf_tb.sp, schematic).

## 2. Cause

The last stage was sized for typ. At slow (ss, 1.14 V, 105 C, cap wcs) the drive falls by a third
and the kit's MIM load grows, so the edge grew by the same share.

## 3. Fix

The chain was scaled up with a taper of 3 to a last stage of 20 um nMOS and 44 um pMOS, the pMOS a
little wider to match the rise to the fall. The edges are now 50 ps at typ, 72 ps at slow and 35 ps at
fast, with 0.51 mW at typ.
