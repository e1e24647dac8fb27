<!-- ---------------------------------------------------------------------------
dco_enable_bias_steal.md    enable pull-downs that drew the leg bias current
---------------------------------------------------------------------------- -->
# Enable pull-downs that drew the leg bias current

## 1. Failure

With the n enable line of each coarse bit grounded by a weak pull-down (w = 0.15 um,
l = 4 um) gated by the bit's p enable line, the coarse bits were no longer binary. From the
band low ends at typ (benches/dco.py, schematic) bit 0 gave about 35 MHz and bits 1 to 3 gave
2.16, 4.35 and 8.55 times as much, so the steps from band 1 to 2, 3 to 4 and 7 to 8 overlapped
by only 17 to 21 %. At fast the same bench gave bands 14 and 15 at the same frequency and an
overlap of -19.7 %.

## 2. Cause

An enabled bit holds its p line at vbp, which is 0.52 V at typ and 0.65 V at fast. The pull-down
of its n line is then on and draws current from vbn. The diode of dco_bias
loses that current, and the beta multiplier's positive loop turns the loss into a fall of vbn and
a rise of vbp together. A scratch deck at fast showed vbn falling from 0.432 V at c = 12 to
0.424 V at c = 15, with vbp rising from 0.655 to 0.661 V. Every enabled bit weakens every leg,
which at high codes costs as much as the one unit that bit 0 adds.

## 3. Fix

Each bit has its code inverter back, and the n line pull-down (XMzn0 to XMzn3) is gated by the
inverted code, so it is off with its gate at vss whenever the line carries vbn. In the same
scratch deck vbn now stays at 0.438 V from c = 12 to c = 15 at fast, and bit 0 adds 33 to
35 MHz there. At typ the same deck gives bits 1 to 3 at 2.07, 4.09 and 7.9 times bit 0.
