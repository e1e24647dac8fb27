<!-- ---------------------------------------------------------------------------
dco_restart_settling.md    period still creeping when the fine sweep began
---------------------------------------------------------------------------- -->
# Period still creeping when the fine sweep began

## 1. Failure

With the p-type fine bank in place, the bench at fast (benches/dco.py, schematic) gave a fine DNL
of 0.39 LSB and a dither step of 1.255 LSB, and at typ a dither step of 1.177 LSB. The steps of
the fast sweep fell steadily from 2.44 ps at f = 0 to 1 to about 1.6 ps at the top of the band,
while a fit of the six bit weights gave every bit within 1.1 % of binary.

## 2. Cause

The period was still rising when the sweep began. In a scratch deck at fast (c = 5, f = 0 held)
the period was 1171 ps just after the release, 1219.2 ps after 22 ns and 1220.7 ps after 37 ns.
At the release vbn rose by 4.5 mV and vbp fell by 5 mV, and the p enable lines lagged vbp by a
further 2 to 4 mV, because their 0.3 um n-type pass has little overdrive at vbp = 0.65 V when
cold. The fine sweep starts 20 cycles after the restart and the dither slot follows the plain slot
by a few cycles, so the creep was read as larger early steps and as a larger dither cell.

## 3. Fix

The bias runs at four times its current, with every device of dco_bias four times as wide and the
resistor a quarter of its value, so vbn and vbp keep their levels and recover four times faster.
The p passes (XMep0 to XMep3) are 1 um wide. In the same scratch deck the period now sits within
0.2 ps of its final 1188.2 ps after 17 ns. With these two changes alone the bench gave a DNL of
0.205 LSB and a dither step of 1.044 LSB at fast and a dither step of 0.966 LSB at typ. Ring and
bias take 2.2 mW at typ instead of 1.1 mW. The resistor has since become an rppd resistor of the
same value at typ (note "Bias resistor whose tempco swamped the ring at the crossings").
