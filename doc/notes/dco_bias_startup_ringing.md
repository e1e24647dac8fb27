<!-- ---------------------------------------------------------------------------
dco_bias_startup_ringing.md    leg bias whose start-up never let go
---------------------------------------------------------------------------- -->
# Leg bias whose start-up never let go

## 1. Failure

At fast_wcs (ff, 1.26 V, −40 °C, wcs passives) the standby bench read bias_wake 135.25 ns against
its limit of 12.5 ns, with standby_current 5.75 µA (`signoff sim` on a copy of the configuration
without its `at` rows, started 2026-12-23 04:31 UTC, schematic). The design review had found the
leg current ringing at about 445 MHz (± 6 %) with the ring stopped (finding M10). The bench then
judged the settled value over the last 20 ns of its run only, so a bias that rings for good reads
as one that settles late.

## 2. Cause

The start-up sensed core_n with an inverter (XM6, a weak pmos gated by core_n, against XM7) and
fed its output, low, into a nand with awake that drives the kick devices XM10 and XM17. At
fast_wcs the core current is smallest, core_n ran at 0.44 V, and low sat at 0.61 V, at the
nand's trip point with vdd at 1.26 V. The kick node then dipped to 0.97 V, so XM10 and XM17
conducted in steady state and closed a loop through the core that rang. A scratch deck of the
bias alone, with one enable unit on each line held at vdd/2 and 2 pF on each line, read 2.2 %
(n) and 8.0 % (p) of peak-to-peak ripple over 200 to 400 ns at fast_wcs, and under 0.04 % at
fast, where low sat at 0.32 V (schematic, 04:33 UTC).

## 3. Fix

The start-up now compares currents. XM7 copies a quarter of XM1's current, and XM6, a pmos at
0.4 µm gated by the cold part's diode, pulls low up with a copy of the cold part. While the core
runs, XM7 can carry more than XM6, so low sits near vss, and only a core well below its running
current lets low rise. In the block deck low sat at 0.02 to 0.06 V at the seven conditions, with
the difference devices 4 % larger than now (05:08 UTC). A pmos
holds low at vdd in standby, so the kick fires as soon as awake rises.

The standby bench now runs to 500 ns and judges the settled value as the mean of the last 200 ns,
and it prints leg_ripple_pct, the largest peak-to-peak of its four leg probes over those 200 ns as
a share of their mean, with the ring stopped. The project rows bias_ripple, bias_ripple_slow_cold
and bias_ripple_fast_hot hold it to 1 %, the band that bias_wake judges, at the five corners and
at both crossings. The former bias was not run on this form of the bench.

## 4. Figures

The standby bench (schematic) gives the figures below, from `signoff sim` of a copy of the
configuration without its `at` rows, at the crossings with `--corner slow --at temp=-40 --at
vdd=1.14` and `--corner fast --at temp=105 --at vdd=1.14`, each started on 2026-12-23 at the time
given (UTC), on the circuit and bench of commit 7008c45.

| Condition | Run started (UTC) | standby_current_ua (≤ 20) | bias_wake_ns (≤ 12.5) | leg_ripple_pct (≤ 1) |
|---|---|---|---|---|
| typ | 05:42 | 2.55 | 5.39 | 0.080 |
| slow | 06:39 | 2.38 | 6.50 | 0.047 |
| fast | 06:39 | 5.65 | 4.75 | 0.147 |
| slow_bcs | 06:42 | 2.35 | 6.19 | 0.039 |
| fast_wcs | 05:42 | 5.75 | 5.17 | 0.181 |
| ss, 1.14 V, −40 °C | 06:42 | 5.66 | 15.02 | 0.070 |
| ff, 1.14 V, 105 °C | 06:44 | 6.37 | 4.66 | 0.056 |

## 5. Still open

At ss, 1.14 V, −40 °C the bias wakes in 15.02 ns, beyond the 12.5 ns that bias_wake holds at the
five corners (the row does not run at the crossings). The former bias woke there in 6.52 ns
(design note "Leg bias that woke too slowly from power-down"). The weak-inversion core carries
its least current there, and which node sets the wake has not been read. The ripple rows hold at
that crossing.

