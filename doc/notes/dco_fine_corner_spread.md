<!-- ---------------------------------------------------------------------------
dco_fine_corner_spread.md    n-type fine bank whose step moved with the corner
---------------------------------------------------------------------------- -->
# N-type fine bank whose step moved with the corner

## 1. Failure

With every fine bit an n-type MOS capacitor (0.32 um by 0.3 um a unit) whose channel an inverter
grounded for a high code, the fine step near 800 MHz was 1.46 ps at typ and 1.75 ps at fast
(benches/dco.py, schematic), and about 1.2 ps at slow (scratch deck, band 8). The narrow fine
band at slow left the bottom bands overlapping by under 20 %, and a unit wide enough for slow
would have put fast above the 1.9 ps of the plan.

## 2. Cause

The n-type capacitor only inverts above its threshold, so on the rising edge of ring2 it adds
charge only between the threshold and the switching point of stage 3. That share of the swing
depends on the threshold and the supply, and it is wider at fast and cold. In scratch decks with
the enable lines of the note "Enable pull-downs that drew the leg bias current" mended, the fine
band (f = 0 to 63) was 9.7 % of the period at fast (c = 7) and 7.35 % at slow (c = 8),
a ratio of 1.32. Switches four times wider did not change it, and doubling the n-type fixed load
only brought it to 1.29, so neither the switch resistance nor the rest of the node was the cause.

## 3. Fix

Each bit is now a p-type MOS capacitor whose channel is lifted to vdd for a high code, through
two inverters scaled with the bit (XMf, XMs, XMu, XMg, XMh). The same scratch decks gave 7.8 %
at fast and 7.3 % at slow, a ratio of 1.06. The unit was set to 0.46 um by 0.3 um. The dither
cell is one unit with the same drive.

With the bias of the notes "Period still creeping when the fine sweep began" and "Bias resistor
whose tempco swamped the ring at the crossings", the bench (benches/dco.py, schematic) gives the
figures below.

| Corner | fine_step_ps | mean step of the 800 MHz band, ps | overlap_min_pct |
|---|---|---|---|
| typ  | 1.938 | 1.80 (band 4) | 32.55 |
| slow | 1.616 | 1.57 (band 9) | 27.72 |
| fast | 1.873 | 1.78 (band 4) | 28.18 |

The bench's fine step is the difference of two slots of two periods each, and the steps of one
band scatter by about 0.15 ps around their mean from slot to slot, so the typ figure lies above
the plan's 1.9 ps while the band's mean step is 1.80 ps. A unit of 0.45 um gave 1.912 ps at typ
and 1.468 ps at slow, so the narrower unit only traded the miss at typ for one at slow. The steps
also fall by about 10 % from the bottom of a band to its top.
