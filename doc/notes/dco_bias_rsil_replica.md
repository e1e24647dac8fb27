<!-- ---------------------------------------------------------------------------
dco_bias_rsil_replica.md    replica resistor in silicided poly
---------------------------------------------------------------------------- -->
# Replica resistor in silicided poly

## 1. Failure

The leg bias lacks a line current that rises with heat (note "Leg bias whose spread missed the
range over the box"). The replica stack's resistor XS2 was moved from rppd (1 µm by 10 µm) to rsil
(0.5 µm by 172 µm, about the same resistance at 27 °C), and the widths of the difference devices
were refit in a scratch copy of dco_bias. The table gives the widths against the present ones.

| Device | Present width | Attempt |
|---|---|---|
| XA1, core share of vbp | 8.01 µm | 3.31 µm |
| XA2, cold part of vbp | 2.13 µm | 2.128 µm |
| XA3, replica of vbp | 18.8 µm | 11.09 µm |
| XB1, core share of vbn | 6.36 µm | 3.353 µm |
| XB2, cold part of vbn | 0.634 µm | 0.9833 µm |
| XB3, replica of vbn | 30 µm | 17.49 µm |

`make dco-box` with this copy in place of blocks/dco_bias.sp (schematic, started 2026-12-24 at
02:42 UTC on commit b9779b6 with the copy not committed, 1833 s of processor time) missed 6 of the
16 conditions, against 4 for the present bias. The table gives the conditions that missed.

| Condition | fmin_mhz | fmax_mhz | overlap_low_pct |
|---|---|---|---|
| ss, wcs passives, 1.14 V, 105 °C | 474.89 | 974.23 | 29.32 |
| ss, bcs passives, 1.14 V, 105 °C | 484.51 | 993.90 | 28.89 |
| ss, bcs passives, 1.26 V, −40 °C | 631.32 | 1298.07 | 32.24 |
| ff, bcs passives, 1.14 V, −40 °C | 643.85 | 1334.42 | 38.08 |
| ff, bcs passives, 1.26 V, 105 °C | 665.61 | 1398.20 | 35.71 |
| ff, wcs passives, 1.26 V, 105 °C | 648.88 | 1365.55 | 36.38 |

Over the box fmin spread by 1.402 and fmax by 1.435, against 1.430 and 1.420 before. The least
bottom overlap rose from 24.37 to 27.40 %, and ff, wcs passives, 1.26 V, −40 °C, the condition with
the least current, moved from 1038.46 to 1180.08 MHz.

## 2. Cause

The widths came from a model that took the ring's frequency as a power of the geometric mean of
both lines, so it traded the n line for the p line. The two box runs show that the ring follows
the n line (exponent 0.17 at ss and 0.31 at ff) and hardly the p line (0.06). The fit cut the p
line to about 0.7 times, which the model counted as a slower ring, while the n line, which sets
the frequency, rose with heat at ff. At ff, 1.26 V and bcs passives the n line rose from 43.3 µA a unit
at −40 °C to 73.3 µA at 105 °C (scratch operating points, 2026-12-24 02:56 UTC), so ff and hot now
run too fast, while ss with wcs passives and 1.14 V still runs too slow.

Under the scratch operating points with 20 fixed seeds the n line's sigma at ff, wcs passives,
1.26 V, −40 °C fell from 32.4 % to 16.6 %, which still far exceeds what the range allows.

## 3. Fix

None was kept. A refit on the n line alone, with the ring model from both box runs, is the next
step, and it needs a part that rises with heat without the replica (note "Leg bias whose spread
missed the range over the box", section 4).
