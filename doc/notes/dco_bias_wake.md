<!-- ---------------------------------------------------------------------------
dco_bias_wake.md    leg bias that woke too slowly from power-down
---------------------------------------------------------------------------- -->
# Leg bias that woke too slowly from power-down

## 1. Failure

With pd added to dco_bias, the bias must settle within 1 % in under half a reference cycle
(12.5 ns) after pd falls, because wake releases pd and run on the same fall and the ring restarts
at the next rise (design review, finding V3). The standby bench (benches/standby.sp, schematic,
`signoff sim signoff/fretick.toml standby --corner CORNER`, 2026-12-22 05:53 to 06:03 UTC) gave
the figures below, with pd grounding vbn and lifting vbp to vdd in standby. The last row ran at
06:50 with `--corner fast --at temp=105 --at vdd=1.14`, on a copy of the configuration without
the crossing rows.

| Corner | standby_current_ua | bias_wake_ns |
|---|---|---|
| typ  | 11.46 | 19.13 |
| slow | 11.45 | 23.02 |
| fast | 12.49 | 17.05 |
| ff, 1.14 V, 105 °C | 18.29 | 20.22 |

At typ the detector draws 8.8 µA and the receiver 2.6 µA in standby, both clocked by the running
reference, and the DCO 0.1 µA (scratch decks with a supply for each block, schematic). At
ff, 1.14 V, 105 °C the DCO alone leaks 6.0 µA.

## 2. Cause

Two parts were slow. The first is the beta multiplier itself. Its 1 µm devices put about 3.7 pF
on vbn and 3.6 pF on vbp, and its positive loop slows their poles, so the last 30 % decayed with
a time constant near 5 ns at typ. A start-up alone could not fix it. A stronger pull on vbp
brought a scratch deck to 16.5 ns at typ and 19.7 ns at slow.

The second is the p enable line of each coarse bit. In standby it follows vbp towards vdd
through its nmos pass, and after the wake it must come back down to about 0.5 V through that
same pass, whose gate then stands little more than a threshold above its source. With a core fast
enough for the wake, the lines of coarse bit 2 still settled 13.1 ns after pd fell at typ and
13.5 ns at slow, against 11.1 and 11.3 ns for vbn and vbp (scratch deck of the DCO alone with
the core of section 3, ring stopped, schematic, 2026-12-22 15:43 UTC). The standby bench read
only vbn and vbp, so it did not show this lag.

Shorter core devices speed the loop, but they also change how the leg current moves with
temperature. Scratch cores at 0.5, 0.6, 0.7 and 0.8 µm, each with R and the p widths set for the
typ leg current of the 1 µm core, with the earlier start-up and the passes of section 3, gave the
leg currents below at fast (ff, 1.26 V, −40 °C), relative to typ and then to the same ratio of
the 1 µm core, with the wake of vbn and vbp at slow (scratch decks, schematic, 2026-12-22 14:56
to 15:10 UTC).

| Core length | n leg at fast | p leg at fast | Wake at slow |
|---|---|---|---|
| 0.5 µm | 1.17 | 1.10 | 8.2 ns |
| 0.6 µm | 1.11 | 1.07 | 10.3 ns |
| 0.7 µm | 1.07 | 1.04 | 12.8 ns |
| 0.8 µm | 1.04 | 1.03 | 15.6 ns |

More leg current at fast raises the DCO's lowest frequency there. With the 0.5 µm core the DCO
bench gave fmin_mhz 650.4 at fast, over its limit of 640 (scratch copy of the worktree, schematic,
`signoff sim signoff/fretick.toml dco --corner fast`, started 2026-12-22 14:57 UTC), and with the
0.6 µm core at the 1 µm core's typ current 632.34 (started 15:13).

## 3. Fix

The core now has every device at 0.6 µm (XM1 64 µm, XM2 256 µm, XM3 and XM4 110 µm), with an
rppd resistor 11.3 µm wide, which sets the typ leg current 3 % under that of the 1 µm core to
keep margin on fmin at fast. XM10 is twice as wide, and a new pmos, XM17, pulls vbp down beside
it while the start-up runs. Being a pmos, it lets go about a threshold above vss, near the running
vbp. In the DCO the passes of each coarse bit widen with the bit (1, 2, 4 and 8 µm), and each p
line has a pmos pass of the same width, gated by the inverted code, which conducts well while the
line is high. Holding the lines in standby and a sample-hold were not built, because leakage
would move lines left floating by 1 % within microseconds of standby (estimate), after which the
wake would be slow again.

The standby bench now also reads one leg unit on each enable line of coarse bit 2, the largest
bit on in its code, and the wake runs to the last of the four probes within 1 %. The design as
it was before this fix reads 19.94 ns at typ on the new bench (run at 15:40 UTC).

The circuit fault bias_pd_wrong_line draws XM15 on vbp instead of vbn. On a copy of the worktree
with its patch applied by `git apply`, the standby bench at typ gives standby_current_ua 1970.8
with a bias_wake_ns of 4.52, so the row standby_current catches it and the bench runs to its end
(schematic, 2026-12-22 15:55 UTC).

## 4. Figures

The standby bench (schematic, on a copy of the worktree with these files, 2026-12-22, started
at the times given) gives the figures below. The two crossings ran as
`--corner fast --at temp=105 --at vdd=1.14` and `--corner slow --at temp=-40 --at vdd=1.14`.

| Condition | Run started (UTC) | standby_current_ua (≤ 20) | bias_wake_ns (≤ 12.5) |
|---|---|---|---|
| typ | 15:35 | 11.64 | 7.56 |
| slow | 15:36 | 11.56 | 9.78 |
| fast | 15:37 | 12.63 | 5.56 |
| ff, 1.14 V, 105 °C | 15:38 | 19.30 | 8.23 |
| ss, 1.14 V, −40 °C | 15:39 | 11.99 | 6.52 |

The standby current at ff, 1.14 V, 105 °C rose by 1.0 µA, because the shorter core devices leak
more (the DCO alone 6.85 against 5.99 µA, scratch operating point, schematic, 15:51 UTC). The DCO bench (benches/dco.py, schematic, one
`signoff sim signoff/fretick.toml dco` run at each condition on a copy of the worktree without
the crossing rows, 2026-12-22, started at the times given) gives the figures below, with those
of the 1 µm core from the note "Flat leg current that widened the ring's corner spread" in
brackets.

| Figure | typ | slow | fast | ss, 1.14 V, −40 °C | ff, 1.14 V, 105 °C |
|---|---|---|---|---|---|
| Run started (UTC) | 15:35 | 15:22 | 15:22 | 15:45 | 15:45 |
| fmin_mhz (≤ 640) | 594.72 (601.45) | 487.62 (496.31) | 621.66 (592.18) | 373.48 (339.28) | 651.09 (662.52) |
| fmax_mhz (≥ 960) | 1226.1 (1240.7) | 1000.5 (1018.6) | 1320.9 (1268.7) | 778.93 (712.98) | 1354.8 (1377.8) |
| overlap_min_pct (≥ 20) | 32.56 (32.55) | 27.88 (27.98) | 29.97 (28.22) | 16.99 (13.15) | 32.99 (33.37) |
| fine_step_ps (1.5 to 1.9) | 1.869 (1.740) | 1.653 (1.645) | 1.777 (1.795) | no band holds 800 MHz | 1.791 (1.820) |
| fine_dnl_lsb (≤ 0.3) | 0.160 (0.119) | 0.102 (0.109) | 0.199 (0.146) | | 0.122 (0.097) |
| dither_step_lsb (0.9 to 1.1) | 0.969 (1.028) | 0.969 (1.026) | 1.023 (1.016) | | 0.985 (0.977) |
| power_mw, ring and bias (≤ 4 at typ) | 2.680 (2.210) | 2.610 (2.198) | 2.885 (2.350) | | 3.528 (2.879) |

The core draws 1.67 mA at typ against 1.28 mA before (scratch deck), which is most of the rise
in power. The fine step at typ is read at coarse 4, fine 19 and lies 0.031 ps under its limit.

All three crossing rows that were unmet moved towards their limits, and those that were met
still are. The leg current rises less with heat (note "Flat leg current that widened the ring's
corner spread").

## 5. Still open

The leg current at fast now lies 11 % higher against typ than with the 1 µm core, so fmin at fast
keeps 18 MHz of margin where it kept 48 MHz, and fmax at slow keeps 40 MHz where it kept 59 MHz.
The crossing rows range_high_slow_cold, band_overlap_slow_cold and range_low_fast_hot stay unmet.
The wake deck of the model bench (bias_wake in benches/model.py), which reads vbn and vbp only,
gives 7.06 ns at typ, 9.03 ns at slow and 4.94 ns at fast at coarse 4, fine 19 (schematic,
2026-12-22 15:58 UTC). These come from a scratch harness that calls it with a netlist written
by signoff and a hand-written corner header, and not from a run of the model bench, which stops
before the model while the dither gate has no load port.
