<!-- ---------------------------------------------------------------------------
bbpd_fixed_threshold.md    detector flip 160 ps late against a fixed level
---------------------------------------------------------------------------- -->
# Detector flip 160 ps late against a fixed level

## 1. Failure

The first detector compared the buffered divided edge with a fixed level of vdd/2 from a resistor
divider, with the reference buffered by an equal inverter pair into the tail. In the offset sweep
(benches/blocks/bbpd_tb.sp at typ, schematic, 25 ps steps) the decision flipped at +160 ps, so a
divided edge 150 ps late was still taken as early.

## 2. Cause

A full-swing input against a fixed level of vdd/2 gives the input pair a current ratio of several
times once the divided edge has risen. The amplifier integrates for about 150 ps after its tail turns
on, and a divided edge that rises anywhere inside that window still wins the decision. The flip then
follows the amplifier's integration time, which moves with the corner.

## 3. Fix

The amplifier now compares the buffered divided edge with a buffered copy of the reference edge,
both from identical inverter chains with identical loads. At zero time difference the two ramps are
equal throughout the window, so the flip is set by symmetry. The divider and its static current were
removed. The sweep at typ then flipped within 1 ps of zero.
