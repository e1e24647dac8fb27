<!-- ---------------------------------------------------------------------------
dco_bias_flat_current.md    flat leg current that widened the ring's corner spread
---------------------------------------------------------------------------- -->
# Flat leg current that widened the ring's corner spread

## 1. Failure

The plan asks for a leg reference current within ±10 % from −40 to 105 °C at each process and
supply, so that the range and the band overlap also hold at the crossings ss, 1.14 V, −40 °C and
ff, 1.14 V, 105 °C (design review of the first loop, finding L1). A flat current of any level
misses the range at the sign-off corners with the present ring.

A scratch deck held four DCOs at fixed codes, each with its enable lines set by an ideal current
into a diode pair at the legs' length (n 19.5 um by 0.26 um, p 39 um by 0.26 um, half a base
leg), on the schematic, run on 2026-12-22 between 05:05 and 05:37 UTC. The table gives the
frequency in MHz at c = 15, f = 0 (the top of the range) and at c = 8, f = 32.

| Reference current | typ | slow | fast | ss, 1.14 V, −40 °C | ff, 1.14 V, 105 °C | Spread at c = 8, f = 32 |
|---|---|---|---|---|---|---|
| 0.10 mA | 669, 501 | 607, 462 | 715, 523 | 592, 449 | 712, 528 | 1.18 |
| 0.17 mA | 914, 694 | 787, 603 | 1011, 754 | 824, 628 | 948, 716 | 1.25 |
| 0.30 mA | 1186, 908 | 935, 717 | 1400, 1061 | 1065, 816 | 1176, 894 | 1.48 |
| 0.60 mA | 1394, 1069 | 1039, 798 | 1801, 1377 | 1231, 944 | 1340, 1022 | 1.73 |

In every condition the top of the range lies 1.30 to 1.32 times above c = 8, f = 32 and the
bottom (c = 0, f = 63) 0.63 times below it, so the range needs that code between 737 and
1021 MHz everywhere. Slow needs at least 0.35 mA and fast at most 0.27 mA. At 0.30 mA slow
tops out at 935 MHz and fast bottoms out at 665 MHz.

## 2. Cause

The ring is lightly starved. Its frequency goes as the reference current to the power 0.15 at
slow and 0.38 at fast (0.30 to 0.60 mA), so a flat current leaves most of the spread of the
inverters themselves. The constant-gm bias cancelled that spread only through temperature,
because the sign-off corners pair slow process with heat and fast with cold. Its leg current rose
3.0 to 3.5 times from −40 to 105 °C at each process and supply (benches/blocks/dco_bias_tb.sp,
schematic, tt, ss with res_wcs and ff with res_bcs, 2026-12-22 06:04 UTC), which is what broke
the crossings.

A flat current would have to be larger at slow than at fast by 1.3 to 1.6 times. Every current
referred to a kit resistor falls at slow instead, because the slow corner pairs ss with wcs
resistors (rppd +10 %, rsil +14 %, rhigh +25 %). Two references were tried in scratch decks
with diodes at 0.26 um, and the table gives their leg currents at 1.14 V.

| Reference | Span over temperature | ss over ff at 27 °C | 1.26 V over 1.14 V at tt |
|---|---|---|---|
| Beta multiplier with rsil, 0.26 um core | 1.09 to 1.16 | 0.61 | 1.13 |
| Beta multiplier less a supply current, rsil and rppd | 1.02 to 1.03 | 0.62 | 1.25 |

A fit of the ideal-current figures above shows that a flat current closes the range at the five
conditions only if it is about 1.6 times larger at 1.14 V than at 1.26 V with a process ratio
no worse than that of one rppd resistor (ss over ff 0.82), and then with margins near 2 %.

## 3. Still open

The bias keeps a constant-gm core, so the sign-off corners keep their range, and the crossing
rows stay unmet. With the core at 1 µm, pd and a start-up left the running bias as it was (leg
current within 0.02 % in benches/blocks/dco_bias_tb.sp at ff), and the DCO bench (benches/dco.py,
schematic, one `signoff sim` run at each condition on 2026-12-22, started at the times given)
gave the figures below. The crossings ran as `--corner slow --at temp=-40 --at vdd=1.14` and
`--corner fast --at temp=105 --at vdd=1.14`. Slow and fast ran on a copy of the configuration
without the crossing rows, whose `at` settings would otherwise have repeated the crossings.

| Figure | typ | slow | fast | ss, 1.14 V, −40 °C | ff, 1.14 V, 105 °C |
|---|---|---|---|---|---|
| Run started (UTC) | 05:53 | 06:36 | 06:43 | 06:21 | 06:21 |
| fmin_mhz (≤ 640) | 601.45 | 496.31 | 592.18 | 339.28 | 662.52 |
| fmax_mhz (≥ 960) | 1240.7 | 1018.6 | 1268.7 | 712.98 | 1377.8 |
| overlap_min_pct (≥ 20) | 32.55 | 27.98 | 28.22 | 13.15 | 33.37 |
| f_fixed_mhz, c = 8, f = 32 | 949.07 | 781.42 | 952.40 | 538.44 | 1052.8 |
| fine_step_ps (1.5 to 1.9) | 1.740 | 1.645 | 1.795 | no band holds 800 MHz | 1.820 |
| fine_dnl_lsb (≤ 0.3) | 0.119 | 0.109 | 0.146 | | 0.097 |
| dither_step_lsb (0.9 to 1.1) | 1.028 | 1.026 | 1.016 | | 0.977 |
| restart_latency_ps | 901.2 | 1150.1 | 735.6 | | 897.2 |
| power_mw, ring and bias (≤ 4 at typ) | 2.210 | 2.198 | 2.350 | | 2.879 |
| pushing_mhz_per_10mv | 7.57 | 10.71 | 4.13 | | 8.42 |

The restart latency is 19 to 36 ps longer than in the sign-off run of 2026-12-22 02:05, because
XMr3 now sits below XMr2. The supply pushing is 7.6 MHz for 10 mV at typ, about 1.2 ps of period
per millivolt at 800 MHz.

The wake fix (note "Leg bias that woke too slowly from power-down") moved every core device to
0.6 µm. The leg current then rises less with heat, though it stays far from the plan's ±10 %.
benches/blocks/dco_bias_tb.sp (schematic, tt, ss with res_wcs and ff with res_bcs, run for both
cores on 2026-12-22 at 15:42 UTC) gives the spans below, each the largest over the smallest probe
current from −40 to 105 °C, over the three processes and both supplies.

| Core | n probe span | p probe span |
|---|---|---|
| 1 µm | 2.94 to 3.55 | 1.94 to 2.12 |
| 0.6 µm | 2.40 to 2.68 | 1.88 to 1.92 |

With the 0.6 µm core the DCO bench gives fmax_mhz 778.93 and overlap_min_pct 16.99 at ss, 1.14 V,
−40 °C, and fmin_mhz 651.09 at ff, 1.14 V, 105 °C (both runs started 15:45 UTC, schematic). The
crossings move towards their limits but still miss them. A core short
enough to flatten the current further raised fmin at fast above 640 MHz (0.5 µm, in that note).

Two ways remain. The ring can be starved harder at a higher current density, since at 0.10 mA the
fixed-current spread was 1.18, which needs wider inputs and a new fine bank. Or the reference can
fall with the supply by about 1.6 times from 1.14 to 1.26 V, which also cancels most of the ring's
supply pushing.

The note "Leg bias that lost the range at the crossings" closes the crossings a third way, with a
current that rises with heat, falls with the supply and is larger where the devices are slow.
