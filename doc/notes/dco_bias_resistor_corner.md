<!-- ---------------------------------------------------------------------------
dco_bias_resistor_corner.md    leg bias that lost the range with slow resistors
---------------------------------------------------------------------------- -->
# Leg bias that lost the range with slow resistors

## 1. Failure

At fast_wcs (ff, 1.26 V, −40 °C, wcs passives) the DCO with the speed-tracking leg bias of the note
"Leg bias that lost the range at the crossings" reached only 420.72 to 930.11 MHz, with 20.76 % of
band overlap, and its fine sweep then stopped on a period that was not monotonic in the fine code
(`signoff sim` of the DCO bench on a copy of the configuration without its `at` rows, started
2026-12-23 04:31 UTC, schematic). The design review had read 421.5 to 930.2 MHz and 19.2 % there
(finding M10). The same bias at fast (bcs passives) gave 570.38 to 1219.8 MHz.

## 2. Cause

The line currents were a difference of parts with unlike dependence on the resistors. The
constant-gm core goes as 1/(µR²), so its share fell to 0.67 times from bcs (234 Ω a square of
rppd) to wcs (286 Ω). The replica stack put two diodes at high current density in series with a
resistor that took only about 40 mV, so its current was set by the diodes and moved by 0.96 times
(scratch operating points of the stack, schematic, 04:45 to 04:53 UTC). The replica took away most of what
the core gave, so the difference fell further than either part. A scratch deck of the bias alone,
with one enable unit of each line held at vdd/2 and 2 pF on each line, read 23.9 µA (n) and
44.1 µA (p) at fast_wcs against 36.8 and 62.0 µA at fast, 0.65 and 0.71 times (04:33 UTC).

A second scratch deck drove the DCO bench's bands 15, 1 and 0 from ideal currents into the line
diodes, with the p line at 1.7 times the n line (schematic, 04:36 to 04:54 UTC). It sets the window
of n line current that each condition allows. The table gives the highest frequency (band 15, fine
0), the lowest (band 0, fine 63), both in MHz, and the overlap of bands 0 and 1 in percent, for
each n line current.

| n line current | 0.15 mA | 0.20 mA | 0.26 mA | 0.34 mA | 0.45 mA |
|---|---|---|---|---|---|
| typ | 894, 425, 27.4 | 1040, 500, 31.2 | 1169, 566, 33.3 | 1279, 621, 33.4 | 1364, 662, 34.5 |
| slow | 780, 379, 29.1 | 871, 425, 29.9 | 938, 457, 29.2 | 989, 482, 29.1 | 1030, 502, 28.8 |
| fast | 984, 450, 25.1 | 1169, 545, 28.8 | 1352, 639, 32.7 | 1541, 737, 34.5 | 1714, 825, 37.2 |
| ss, 1.14 V, −40 °C | 825, 398, 23.0 | 958, 465, 26.5 | 1068, 520, 26.4 | 1154, 562, 26.3 | 1220, 593, 25.0 |
| ff, 1.14 V, 105 °C | 922, 430, 30.0 | 1053, 498, 32.8 | 1159, 552, 33.8 | 1245, 595, 33.8 | 1313, 629, 33.8 |

The ring's own corner spread leaves a narrow window. At fast the n line must lie between 0.147 and
0.26 mA, and the ring there has no resistor, so the same window holds at fast_wcs. The old bias
gave 0.239 mA at fast and 0.155 mA at fast_wcs (6.5 times the probe currents above), a ratio of
1.54 against the window's 1.77, and it sat near the top of the window. The slow ring saturates
near 1030 MHz, so slow needs at least 0.30 mA with wcs resistors, while fast allows no more than
0.26 mA with bcs resistors. With every part going as 1/R the lines move by about 1.22 times
between the resistor corners, and a fit of the parts' currents against this window left about
4 % of frequency at slow, fast, typ and ff, 1.14 V, 105 °C, and more at the other conditions.

## 3. Fix

dco_bias was redrawn so that every part goes about as 1/R.

- The core runs XM1 and XM2 in weak inversion, so it carries n·Vt·ln 8 / R, which goes as 1/R and
  rises with heat. Its p mirror and its n diode run in strong inversion at 0.26 µm.
- The replica stack's resistor now takes most of the voltage (rppd 1 µm by 10 µm, diodes 16 and
  8 µm wide). A stack at the same density, half as wide on twice the resistor, moved by 0.89 times
  from fast to fast_wcs (operating points, 04:53 UTC). The cold parts stay as they were.
- Each line is formed at a 6.5th of its current in a difference diode (diff_n for vbp, diff_p for
  vbn): core share plus cold part less replica. The line devices XO1 and XO2 are 6.5 times those
  diodes, and the replica lines' devices XO1r and XO2r are equal to them, so rbn and rbp carry a
  6.5th of the lines' current at the same density. The block deck read rbn at 0.98 to 0.99 and
  rbp at 1.00 of the line's unit current at the seven conditions, with the difference devices 4 %
  larger than now (05:08 UTC).
- The start-up senses the core with a current comparator (note "Leg bias whose start-up never let
  go").

Two attempts came before this form, and the block deck of section 2 judged each at typ, slow and
fast_wcs (scratch, schematic, 04:48 to 05:10 UTC). The table gives them with the form that was
kept.

| Attempt | Form | Result |
|---|---|---|
| 1 | weak-inversion core with the old output stage, replica stack resistor-led | no ringing; wake 29.5 to 32.8 ns, with the p replica mirror 416 µm wide on a stack of 34 µA |
| 2 | as 1, mirrors at 0.26 µm, core at twice the current, comparator start-up | wake 9.1 to 10.3 ns; sized for the window, the bias alone drew 3.63 mA at typ (operating point), 4.4 mW against the plan's 4 mW for ring and bias |
| 3, kept | difference diodes at a 6.5th of the lines | 1.89 mA at typ (operating point); the DCO bench met range and overlap at every condition |

The part sizes of attempt 3 came from a fit of the lines' parts, read at the seven conditions from
operating points of the block deck, against the window of section 2. The fit predicted the range
at typ within 2 MHz of the DCO bench (613.5 to 1264.8 MHz against 614.97 to 1265.16 MHz).

## 4. Figures

The DCO bench (schematic) gives the figures below, from `signoff sim` of a copy of the
configuration without its `at` rows at each corner, and at the crossings with `--corner slow --at
temp=-40 --at vdd=1.14` and `--corner fast --at temp=105 --at vdd=1.14`, each started on
2026-12-23 at the time given (UTC), on the circuit and bench of commit 7008c45.

| Figure | typ | slow | fast | slow_bcs | fast_wcs | ss, 1.14 V, −40 °C | ff, 1.14 V, 105 °C |
|---|---|---|---|---|---|---|---|
| Run started (UTC) | 06:11 | 05:54 | 05:54 | 06:14 | 05:54 | 06:14 | 06:29 |
| fmin_mhz (≤ 640) | 614.97 | 483.63 | 607.76 | 497.44 | 476.96 | 562.39 | 609.70 |
| fmax_mhz (≥ 960) | 1265.16 | 992.05 | 1290.00 | 1020.57 | 1038.46 | 1154.75 | 1271.59 |
| overlap_min_pct (≥ 20) | 33.54 | 28.11 | 29.79 | 27.96 | 24.37 | 26.45 | 33.01 |
| least overlap, bands | 1 and 2 | 1 and 2 | 1 and 2 | 1 and 2 | 0 and 1 | 0 and 1 | 1 and 2 |
| coarse_800 | 4 | 9 | 4 | 9 | 9 | 6 | 4 |
| fine_step_ps (1.5 to 1.9) | 1.688 | 1.640 | 1.703 | 1.547 | 1.502 | 1.626 | 1.802 |
| fine_dnl_lsb | 0.155 | 0.080 | 0.178 | 0.084 | 0.122 | 0.142 | 0.146 |
| dither_step_lsb (0.9 to 1.1) | 0.951 | 1.011 | 0.952 | 0.977 | 1.044 | 0.982 | 0.974 |
| restart_latency_ps | 923.6 | 1155.9 | 751.1 | 1169.3 | 730.1 | 1089.5 | 919.8 |
| power_mw, ring and bias (≤ 4 at typ) | 2.983 | 2.650 | 3.191 | 3.037 | 2.707 | 2.435 | 3.293 |

The standby bench (schematic, the same configuration and commit) gives the figures below.

| Condition | Run started (UTC) | standby_current_ua (≤ 20) | bias_wake_ns (≤ 12.5) | leg_ripple_pct (≤ 1) |
|---|---|---|---|---|
| typ | 05:42 | 2.55 | 5.39 | 0.080 |
| slow | 06:39 | 2.38 | 6.50 | 0.047 |
| fast | 06:39 | 5.65 | 4.75 | 0.147 |
| slow_bcs | 06:42 | 2.35 | 6.19 | 0.039 |
| fast_wcs | 05:42 | 5.75 | 5.17 | 0.181 |
| ss, 1.14 V, −40 °C | 06:42 | 5.66 | 15.02 | 0.070 |
| ff, 1.14 V, 105 °C | 06:44 | 6.37 | 4.66 | 0.056 |

The duty bench (schematic, the same configuration and commit) gives duty_corners as below.

| Condition | Run started (UTC) | duty_pct (46 to 54) |
|---|---|---|
| typ | 06:45 | 48.48 |
| slow | 06:58 | 48.72 |
| fast | 06:58 | 50.20 |
| slow_bcs | 06:58 | 48.49 |
| fast_wcs | 06:58 | 51.56 |
| ss, 1.14 V, −40 °C | 06:58 | 48.85 |
| ff, 1.14 V, 105 °C | 06:58 | 47.16 |
samples [(1, 620.05, 1283.18), (2, 620.99, 1278.93), (3, 631.51, 1296.56), (4, 612.86, 1257.57), (5, 616.02, 1264.07), (6, 602.49, 1241.35), (7, 612.87, 1264.75), (8, 577.41, 1191.63), (9, 581.72, 1202.09), (10, 621.95, 1280.84), (11, 610.42, 1254.75), (12, 630.55, 1296.03), (13, 608.52, 1253.75), (14, 569.02, 1175.45), (15, 632.07, 1304.03), (16, 573.79, 1175.72), (17, 589.88, 1220.55), (18, 636.6, 1310.53), (19, 587.21, 1214.44), (20, 572.53, 1185.73)]

## 5. Still open

Under mismatch the range moves far more than between the corners' resistors. The reduced DCO
bench (bands 15 and 0) with 20 fixed-seed mismatch samples at typ gave fmin from 569.02 to 636.60
MHz (sigma 22.1 MHz) and fmax from 1175.45 to 1310.53 MHz (sigma 44.3 MHz), against 614.73 and
1265.16 MHz without mismatch (`make dco-mismatch`, started 2026-12-23 06:28 UTC, schematic; Fretick
DCO, section 3). Every sample holds the range, the worst by 3.4 MHz, but the spread, 3.6 % a
sigma, nearly equals the 4.1 % by which fmin clears its limit at typ without mismatch, so the
range is not held at three sigma.
The weak-inversion pair of the core and the difference diodes are small devices whose offsets the
subtraction amplifies; which of them sets the spread has not been found. The duty bench's
mismatch run at typ, which holds the code, read 750.4 to 836.7 MHz and a duty cycle of 46.82 to
50.31 % (row duty_mismatch, started 06:45 UTC), against 48.28 to 49.91 % with the former bias. Larger core devices, a
larger ratio than 8 in the core, and wider difference diodes are the next steps.

The range margins are about 4 % at slow, typ, fast and ff, 1.14 V, 105 °C, which is what this ring
allows with a bias that moves with R. More margin needs a wider range in the ring itself, for
example a smaller base leg, which would change the restart replica's copy of the stage as well.

The supply pushing changes sign between the corners, as with the former bias, because the replica
share rises with the supply (Fretick DCO, section 2). The fine step at fast_wcs sits at its lower
limit (1.502 ps). The restart replica's residual and the loop, model, code replay, fine retime and
dither gate benches have not been run with this bias, and the circuit fault bias_pd_wrong_line has
not been run on it.
