<!-- ---------------------------------------------------------------------------
dco_datasheet.md    DCO range, supply pushing and range under mismatch
---------------------------------------------------------------------------- -->
# Fretick DCO

The DCO is a three-stage ring whose legs mirror the lines of its leg bias (dco_bias), with 16
coarse bands and 64 fine codes a band. Every figure on this page comes from the schematics, the
hand-written netlists with estimated wire loads, simulated by the DCO bench (benches/dco.py) with
the DCO loaded by the divider, the dither gate and the clock driver. No layout has been extracted.

## 1. Range

In sign-off the DCO bench measures both ends of every band, which give the range and overlap
rows, and runs the two supply pushing runs of section 2. With DCO_TABLE set (`make dco`) it also
measures every fine code of the band that holds 800 MHz, the dither step, the restart latency and
the power, which no sign-off row reads. The table gives its figures at the five sign-off corners and at the two crossings of the
specification's ranges, each from `signoff sim` of a copy of signoff/fretick.toml without its `at`
rows, `dco --corner CORNER`, and for the crossings `--corner slow --at temp=-40 --at vdd=1.14` and
`--corner fast --at temp=105 --at vdd=1.14`. The runs started on 2026-12-23 at the times given
(UTC), on the circuit and bench of commit 7008c45.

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

The least overlap lies between bands 1 and 2 or between bands 0 and 1. The fine step at fast_wcs
reads 1.502 ps, at the lower limit of 1.5 ps. An earlier run of the same ring there read 1.530 ps
(05:10 UTC, with two more switches on the replica stack, off while the bias runs). The figure is
the step between the two codes either side of 800 MHz, so it carries their DNL.

## 2. Supply pushing

The bench runs the code nearest 800 MHz once more with every supply 30 mV lower and once 30 mV
higher, and prints the period change per millivolt (pushing_ps_per_mv, positive where the ring
slows with supply) and the frequency change for 10 mV. The ring slows with the supply at fast and
fast_wcs and speeds up at the other conditions. The table gives the figures of the runs of
section 1, with the coarse band that holds 800 MHz. Those runs took the code from the fine sweep.
The bench now takes it from the band's two ends, linear in the fine code, so that sign-off needs
no fine sweep. At typ both ways gave fine 43 in band 4 and the same pushing figures, -0.497 ps per
mV and 3.15 MHz per 10 mV (DCO bench at typ before and after the change, both started 2026-12-24
03:13 UTC, schematic); the other corners were not rerun.

| Figure | typ | slow | fast | slow_bcs | fast_wcs | ss, 1.14 V, −40 °C | ff, 1.14 V, 105 °C |
|---|---|---|---|---|---|---|---|
| coarse_800 | 4 | 9 | 4 | 9 | 9 | 6 | 4 |
| pushing_ps_per_mv | -0.497 | -1.482 | 2.308 | -1.625 | 3.229 | -1.398 | -0.898 |
| pushing_mhz_per_10mv | 3.15 | 9.46 | -14.55 | 10.35 | -20.34 | 8.87 | 5.73 |

## 3. Range under mismatch

`make dco-mismatch CORNER=C` (typ unless CORNER is given) runs `signoff sim
benches/dco_range_mismatch.toml dco --corner C -j 3` through benches/dco_range.py and writes the
samples' table into doc/dco_mismatch_C.md. The DCO bench's reduced deck (DCO_RANGE_ONLY set) now
measures bands 15, 2, 1 and 0: band 0 at fine 63 gives the lowest frequency, band 15 at fine 0 the
highest, and bands 0 to 2 the least overlap at the bottom of the range (overlap_low_pct). A deck
whose slot is too short for a slow sample runs again with its slots sized from the rises it held,
three runs in all, and then fails with the reason. It runs once without mismatch and once for each
of 20 fixed-seed samples of the kit's mismatch models. `make dco-box` runs the same deck at the 16
conditions of the box into doc/dco_box.md.

The run recorded here started on 2026-12-23 at 06:28 UTC at commit f5210f5, with -j 2, on the
former reduced deck of bands 15 and 0 alone. The overlap was not run under mismatch. The table
gives the figures.

| Figure | without mismatch | samples | least | greatest | mean | sigma |
|---|---|---|---|---|---|---|
| fmin_mhz (≤ 640) | 614.73 | 20 | 569.02 | 636.60 | 605.42 | 22.14 |
| fmax_mhz (≥ 960) | 1265.16 | 20 | 1175.45 | 1310.53 | 1247.60 | 44.29 |

Every sample holds the specification's range, the worst fmin by 3.4 MHz (sample 18). The spread,
3.6 % a sigma, nearly equals the 4.1 % by which fmin clears its limit without mismatch, so the
range is not held at three sigma (design note "Leg bias that lost the range with slow resistors",
section 5).

## 4. Range over the condition box

`make dco-box` runs the reduced deck at the 16 conditions of the specification's ranges and writes
the page DCO range over the condition box (doc/dco_box.md). Its run on the present bias started on
2026-12-24 at 02:03 UTC at commit 9d73766. Four conditions miss the plan's fmin at most 620 MHz or
fmax at least 1000 MHz, the worst fmin being 682.10 MHz at ff, bcs passives, 1.14 V, −40 °C and the
worst fmax 992.05 MHz at ss, wcs passives, 1.14 V, 105 °C, and fmin and fmax spread by 1.430 and
1.420 over the box (design note "Leg bias whose spread missed the range over the box").
