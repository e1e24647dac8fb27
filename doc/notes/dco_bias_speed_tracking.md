<!-- ---------------------------------------------------------------------------
dco_bias_speed_tracking.md    leg bias that lost the range at the crossings
---------------------------------------------------------------------------- -->
# Leg bias that lost the range at the crossings

## 1. Failure

With the constant-gm leg bias (core at 0.6 µm), the DCO bench missed three project rows at the
crossings of the specification's ranges (design review of the first loop, finding L1). It gave fmax
778.96 MHz and 16.86 % of band overlap at ss, 1.14 V, −40 °C (`signoff sim signoff/fretick.toml dco
--corner slow --at temp=-40`, started 2026-12-22 17:16 UTC) and fmin 651.11 MHz at ff, 1.14 V, 105
°C (CI run started 16:49 UTC), both on the schematic. The flat current of the plan missed the range
at the sign-off corners instead (note "Flat leg current that widened the ring's corner spread").

## 2. Cause

A scratch deck held the DCO at c = 15, f = 0 and c = 0, f = 63, with each enable line set by an
ideal current into a diode at the legs' length (n 19.5 µm, p 39 µm, 0.26 µm, 6.5 leg units), on the
schematic, run on 2026-12-22 from 20:27 to 20:48 UTC. The table gives the highest and the lowest
frequency in MHz at each current (a dash where the run was too short for c = 0).

| Condition | 0.15 mA | 0.20 mA | 0.25 mA | 0.30 mA | 0.40 mA | 0.55 mA |
|---|---|---|---|---|---|---|
| typ | 850, – | 997, 479 | 1108, 535 | 1190, 576 | 1295, 628 | 1380, 671 |
| slow | 746, – | 838, – | 898, 438 | 938, 457 | 990, 482 | 1034, 504 |
| fast | 923, – | 1111, 517 | 1269, 598 | 1400, 665 | 1596, 765 | 1768, 852 |
| ss, 1.14 V, −40 °C | 777, – | 911, 443 | 1007, 490 | 1074, 523 | 1158, 563 | 1226, 596 |
| ff, 1.14 V, 105 °C | 878, – | 1012, 477 | 1105, 525 | 1171, 558 | 1255, 600 | 1326, 636 |

The range holds only between two currents at each condition. In the order of the table, fmax reaches
960 MHz at 0.187, 0.339, 0.159, 0.225 and 0.180 mA, and fmin reaches 640 MHz at 0.437 mA at typ,
0.281 mA at fast and about 0.57 mA at ff, 1.14 V, 105 °C (beyond 0.55 mA at slow and at ss, −40 °C).
A leg current must therefore be at least 1.21 times larger at slow (ss, 1.14 V, 105 °C) than at fast
(ff, 1.26 V, −40 °C), at least 0.80 times as large at ss, 1.14 V, −40 °C as at fast, and no more
than 0.57 mA at ff, 1.14 V, 105 °C.

The table below gives the current of each line, read as 6.5 times the current of one enable unit
held at vdd/2 (scratch probe deck, schematic, 20:33 and 21:58 UTC), for the bias of this note
against the constant-gm bias it replaces.

| Line current, mA | typ | slow | fast | ss, 1.14 V, −40 °C | ff, 1.14 V, 105 °C |
|---|---|---|---|---|---|
| Constant-gm, n line | 0.313 | 0.373 | 0.272 | 0.140 | 0.593 |
| Constant-gm, p line | 0.529 | 0.588 | 0.488 | 0.306 | 0.855 |
| This note, n line | 0.328 | 0.373 | 0.239 | 0.315 | 0.410 |
| This note, p line | 0.545 | 0.603 | 0.403 | 0.561 | 0.624 |

The constant-gm current rises 2.7 times from −40 to 105 °C at ss, so it starves the ring at ss, −40
°C (0.140 mA against 0.225) and overdrives it at ff, 105 °C (0.593 against 0.57). Its legs mirror
0.6 µm diodes, and their current rose more with heat than the core's own, 1.65 times. A flat
current, on the other hand, must be 1.21 times larger at slow than at fast, where every current
referred to a kit resistor falls. The sheet resistance of rppd moves from 234 to 286 Ω between bcs
and wcs, so a voltage over rppd gives at best 0.82 times at slow. The needed current rises with heat
by more than the flat plan allows, falls with the supply and is larger where the devices are slow,
and no single kind of reference has all three.

## 3. Fix

dco_bias now sums three parts into diodes at the legs' length. A quarter-size constant-gm core gives
a part that rises 1.65 times with heat. A replica stack of a p and an n diode at the legs' length
and an rppd resistor draws (vdd − Vgs,p − Vgs,n)/R, which is 1.6 times larger at fast than at typ
and 0.4 times at ss, −40 °C. Its mirrors take that current away, so the line's current falls where
the devices are fast and where the supply is high. A stack of one diode and a resistor adds a part
that falls with heat and keeps the cold corners fed. The p line carries 1.7 times the n line's
current, as the former core did. With equal lines the fine band at fast grew from 9.3 to 10.5 % of
the period, and the bench's fine step there reached 2.152 ps (`signoff sim` at fast, started 21:35
UTC). In standby every part opens at a switch, and the bias draws 0.05 µA at typ and 3.6 µA at ff,
1.14 V, 105 °C, against 0.08 and 6.3 µA before (scratch operating points, schematic, 22:40 UTC).

benches/blocks/dco_bias_tb.sp (schematic, tt, ss with res_wcs and ff with res_bcs, 21:43 UTC, run on
the equal-line version) gives n probe spans of 1.18 to 1.60 and p probe spans of 1.12 to 1.47 from
−40 to 105 °C over the three processes and both supplies, against 2.40 to 2.68 and 1.88 to 1.92 for
the constant-gm bias. The line current is not flat, by design, so the plan's row for a leg reference
current within ±10 % over temperature stays unmet.

## 4. Figures

The DCO bench (benches/dco.py, schematic, one `signoff sim` run at each condition on 2026-12-22,
started at the times given) gives the figures below. Slow and fast ran on a copy of the
configuration without the crossing rows, and the crossings ran on it as `--corner slow --at temp=-40
--at vdd=1.14` and `--corner fast --at temp=105 --at vdd=1.14`, as in the note "Leg bias that woke
too slowly from power-down". The figures of the constant-gm bias from that note are in brackets.

| Figure | typ | slow | fast | ss, 1.14 V, −40 °C | ff, 1.14 V, 105 °C |
|---|---|---|---|---|---|
| Run started (UTC) | 21:58 | 22:13 | 21:58 | 22:13 | 22:27 |
| fmin_mhz (≤ 640) | 605.94 (594.72) | 488.26 (487.62) | 570.38 (621.66) | 553.01 (373.48) | 612.60 (651.09) |
| fmax_mhz (≥ 960) | 1247.5 (1226.1) | 1001.7 (1000.5) | 1219.8 (1320.9) | 1135.3 (778.93) | 1277.4 (1354.8) |
| overlap_min_pct (≥ 20) | 32.72 (32.56) | 27.72 (27.88) | 27.88 (29.97) | 25.76 (16.99) | 32.73 (32.99) |
| fine_step_ps (1.5 to 1.9) | 1.840 (1.869) | 1.697 (1.653) | 1.776 (1.777) | 1.640 | 1.806 (1.791) |
| fine_dnl_lsb (≤ 0.3) | 0.157 (0.160) | 0.119 (0.102) | 0.207 (0.199) | 0.166 | 0.179 (0.122) |
| dither_step_lsb (0.9 to 1.1) | 0.966 (0.969) | 1.005 (0.969) | 1.008 (1.023) | 1.041 | 0.957 (0.985) |
| power_mw, ring and bias (≤ 4 at typ) | 3.804 (2.680) | 3.256 (2.610) | 4.674 (2.885) | 2.588 | 4.530 (3.528) |
| pushing_mhz_per_10mv | 2.59 | 9.31 | −15.18 | 9.06 | 5.30 |

Each figure holds its limit at the five conditions (the power's at typ only), and the crossing rows
range_high_slow_cold, band_overlap_slow_cold and range_low_fast_hot are met on the schematic. The
standby bench (`signoff sim`, schematic, started 22:27, 22:29 and 22:30 UTC) gives
standby_current_ua 2.62, 2.82 and 5.66 and bias_wake_ns 4.99, 8.66 and 12.18 at typ, slow and fast.

## 5. Still open

The bias draws 2.58 mA at typ against 1.67 mA, since the replica takes away most of what the
core's share gives (scratch probe deck, 21:58 UTC), and the DCO's power at typ rose from 2.68 to
3.80 mW, 0.20 mW under the plan's 4 mW. The restart replica has its own dco_bias, so it draws the
same.

The wake at fast, 12.18 ns against 12.5, is set by the ring and not by the bias. The vbp line lies
3.4 % away from its running level until the ring starts at the reference rise 12.5 ns after pd
falls, and then settles within 1 % at once (scratch copy of the standby deck at fast, with the
equal-line version, 21:47 UTC). A lower impedance on vbp was not tried.

The supply pushing now changes sign between the corners, from −15.2 MHz for 10 mV at fast to +9.3 at
slow, because the replica's share rises with the supply. The design review's finding L9 places
supply noise beyond the specification.

The replica bench ran with this bias at typ only (restart_residual_ps 31.3, `signoff sim` started
22:32 UTC, schematic). The loop, model, code replay, fine retime and dither gate benches have not
been run with it, so their figures in the pending list and the README predate it.