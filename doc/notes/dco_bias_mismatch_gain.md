<!-- ---------------------------------------------------------------------------
dco_bias_mismatch_gain.md    leg bias whose difference amplified its mismatch
---------------------------------------------------------------------------- -->
# Leg bias whose difference amplified its mismatch

## 1. Failure

Under 20 fixed-seed mismatch samples at fast_wcs the reduced DCO bench gave fmin from 323.52 to
565.96 MHz (sigma 18.32 %) and fmax from 736.82 to 1226.07 MHz (sigma 16.61 %), with 9 samples
below 1000 MHz and 9 below 20 % of bottom overlap (`make dco-mismatch CORNER=fast_wcs`, schematic,
started 2026-12-24 at 02:17 UTC, commit 571ffd0, page DCO range under mismatch at fast_wcs). The
plan asks for a sigma of about 1.7 %. Every sample ran to its end, where two had stopped on the
former deck, because a short slot is now resized from the rises it held.

## 2. Cause

Each line is the core's share plus a cold part less the replica, formed in a difference diode.
Scratch operating points of dco_bias alone (schematic, 2026-12-24 02:17 UTC) give the sum of the
three parts over the difference, the factor by which an error of any part reaches the line, as
below.

| Condition | vbp (diff_n) | vbn (diff_p) |
|---|---|---|
| typ | 5.4 | 7.3 |
| ff, wcs passives, 1.26 V, −40 °C | 11.4 | 17.6 |

Operating points of the same deck with each line read by 13 enable units, once for each of 20
fixed seeds (02:41 UTC), give the n line's sigma as 32.4 % at ff, wcs passives, 1.26 V, −40 °C and
15.4 % at typ, and the p line's as 25.8 % and 13.1 %. The kit's mismatch models also draw each
device's width and length by an absolute amount, 4 nm and 2 nm a sigma.

No group of devices sets the spread alone. With the mismatch of one group turned off at a time
(mm_ok=0, 02:42 UTC) the n line's sigma at ff, wcs passives, 1.26 V, −40 °C read as in the table.
Each such run draws the other devices anew, so two figures within a few percent are alike.

| Group without mismatch | n line sigma |
|---|---|
| none | 32.4 % |
| core mirrors XM3, XM4, XM22, XM23 | 19.6 % |
| core pair XM1, XM2 | 26.2 % |
| cold parts | 25.9 % |
| vbn difference devices XB1 to XB4 | 27.4 % |
| replica stack | 28.3 % |
| vbp difference devices XA1 to XA4 | 32.0 % |
| output mirrors and line diodes | 32.0 % |
| start-up | 32.4 % |

## 3. Attempt

Every device of the core, the mirrors, the difference stage, the output mirrors and the diodes of
the cold parts and the replica was made twice as wide and twice as long, four times the area. The
n line's sigma at ff, wcs passives, 1.26 V, −40 °C read 33.3 % (02:41 UTC), no better, and the n
line's current fell from 28.7 to 21.7 µA a unit, since the longer diodes moved every part. Larger
devices cannot bring a factor of 17.6 down to the plan's sigma.

## 4. Fix

None was kept. The line must not be a difference of large parts, or its subtracted part must be
small beside the line (note "Leg bias whose spread missed the range over the box", section 4).
Scaled by its factor alone, the n line's sigma at that condition would fall from 32.4 % to near
4 % with a factor of 2, an estimate that no run has checked.
