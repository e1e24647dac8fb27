<!-- ---------------------------------------------------------------------------
dco_hold_float.md    restart hold node left floating in the low half of ref_clk
---------------------------------------------------------------------------- -->
# Restart hold node left floating in the low half of ref_clk

## 1. Failure

At slow (benches/dco.py, schematic) the bench stopped with "band 8: period not monotonic in fine
code". A scratch deck that stepped the fine code of band 8 in slots of eight periods gave steps
from -0.27 to +2.51 ps against a mean of 1.17 ps, in a pattern that followed the reference
period rather than the bits.

## 2. Cause

With run high, the hold node of the restart is driven low only while ref_clk is high, through
XMr2. In the low half of the reference it floats, and each fall of ref_clk couples through XMr2
into it. In a scratch deck at slow (c = 8, f = 0 held) hold sat at 6 mV while ref_clk was high
and at -90 to -140 mV while it was low, and the gate of the restart switch XMcut moved by 8 mV
with it. The period was 1201.3 ps in the high half and 1200.1 ps in the low half. A reference
period spans 2.4 slots of that sweep and about four of the bench's, so successive codes sat at
other reference phases and a shift of one LSB landed on the steps.

## 3. Fix

A long, weak n-type keeper (XMkeep) gated by go now holds hold low between the edges. When run
falls, XMr1 overrides it, go falls and the keeper lets go, so the restart is unchanged. The note
"Restart switch gate left floating between edges" met the same hazard one node further on.

A smaller dip of 0.3 to 0.4 ps stayed on the first cycle after each fall of ref_clk, because the
gate of XMcut rides on ring1 and its 1.2 um driver let go swing by about 0.1 V. With that driver
(XMgo1, XMgo2) four times as wide, go moves by about 30 mV and the spread of single periods at
slow (scratch deck, c = 8, f = 42 held, reference running) fell from 0.147 to 0.066 ps rms.
With the old driver and the reference held high the same deck gave 0.091 ps, so the stiffer
driver also removed part of the ripple that ring1 couples into go.
