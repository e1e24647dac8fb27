<!-- ---------------------------------------------------------------------------
dco_fine_code_bounce.md    fine bank capacitors that moved their own code lines
---------------------------------------------------------------------------- -->
# Fine bank capacitors that moved their own code lines

## 1. Failure

In the first fine bank each bit was an n-type MOS capacitor with its gate on the code pin and its
channel on ring2. With ideal code sources the step at the major carry (f = 31 to 32, c = 5, typ)
was +1.65 ps. With the code pins driven by kit sg13g2_buf_2 cells, as in the loop, the same step
was -3.8 ps against a mean step of 1.54 ps, a DNL of -3.5 LSB.

## 2. Cause

The bit capacitance couples each swing of ring2 straight into its code line. Through the few
hundred ohms of a buffer output the line of bit 5 moves by tens of millivolts on every edge, which
removes part of its effective capacitance. The loss grows with the bit's own capacitance, so the
bank is no longer binary.

## 3. Fix

Each bit is now a MOS capacitor on ring2 whose channel node a switch ties to ground (XMf and XMs
pairs). A code pin sees only the gate of its switch, whose channel stays near ground, so the
driver no longer matters. The dither cell uses the same pair, sized as bit 0.
