<!-- ---------------------------------------------------------------------------
README.md    Fretick all-digital clock PLL
---------------------------------------------------------------------------- -->
# Fretick

Fretick is an all-digital integer-N clock PLL for the DRAM PHY of a battery-powered SoC, in IHP
SG13G2 with sg13_lv devices and sg13g2_stdcell logic. It multiplies a 40 MHz reference by N = 16 to
24, giving 640 to 960 MHz (800 MHz at N = 20), at 1.2 V ± 5 % from −40 to 105 °C, except N = 16 at
the three conditions of section 2 where the lowest band stays above 640 MHz. A three-stage
ring DCO is dithered between two adjacent fine codes by a dither cell of one fine step, switched by
a first-order sigma-delta dither gate that the DCO clocks, so the fraction of a fine step that the
loop asks for is spread evenly over the N cycles of each reference window. A bang-bang detector
steers an integral counter and a one-window proportional kick. All loop state is held in counters,
so a frozen loop relocks without recharging anything.

## 1. Block diagram

The diagram shows the signal path. Every analog block is a hand-written SPICE subcircuit in
`blocks/`, and the logic is SystemVerilog in `rtl/`, clocked by the falling edge of ref_clk. The
detector takes ref_late, the reference delayed by the restart replica (blocks/restart_replica.sp,
review case C3), in place of ref_clk, which the diagram leaves out.

```
 ref_in ─► ref_rx ─ ref_clk ─┬──────────────────────► logic (falling edge of ref_clk)
                             │                         │ ▲ late       │ coarse[3:0] fine[5:0]
                             └─► bbpd ─ late ──────────┘ │            │ frac[3:0] p[3:0] run
                                  ▲                       │            ▼
                                  └── div_clk ◄─ divider ◄─ osc ◄─ dco ◄─ dith ◄─ dither_gate ◄─ osc
                                                                 │
                                                       clk_buf ──┴─► clk_out (200 fF PHY load)
```

## 2. Results

Every figure below is from the schematics, the hand-written netlists with estimated wire loads,
or from the real-number model on parameters measured on them. No layout has been extracted. All
come from one CI run, `.ci/run` on a clean clone with an empty HOME at commit d1d3fa4, started on
2026-12-24 at 04:20 UTC (called the CI run below); it took 5686 s (95 minutes) and ended SIGNOFF
OPEN, every failure on the pending list. The rows cold_start and relock come instead from the CI
run at commit a32b0b3, started 2026-12-24 at 16:41 UTC after the band search's repair (4927 s,
SIGNOFF OPEN, every failure on the pending list). The limits hold five corners: typ, slow (ss, 1.14 V,
105 °C, wcs passives), fast (ff, 1.26 V, −40 °C, bcs passives), and slow_bcs and fast_wcs, which
cross the passives against the transistors. The loop bench's rows hold at the first three, and the
dither gate, fine-code carry and code replay rows at slow and fast, where the five-corner CI run
started 2026-12-23 13:09 UTC found every one of their figures worst.

| Row (specification) | Limit | typ | slow | fast | slow_bcs | fast_wcs | Bench, source |
|---|---|---|---|---|---|---|---|
| range_low, lowest frequency | ≤ 640 MHz | 614.70 | 483.31 | 607.67 | 497.16 | 476.96 | DCO bench, schematic |
| range_high, highest frequency | ≥ 960 MHz | 1263.93 | 990.89 | 1288.96 | 1019.37 | 1037.70 | DCO bench, schematic |
| band_overlap, least overlap | ≥ 20 % | 33.34 | 28.00 | 29.78 | 27.94 | 24.47 | DCO bench, schematic |
| lock_typical and lock | ≤ 40 cycles | 19 | 20 | 19 | | | loop bench, settling run |
| lock_fast_late (project row, case C1) | ≤ 40 cycles | 22 | 29 | 29 | | | loop bench, second settling run |
| cc_jitter, peak to peak | ≤ 8 ps | 5.782 | 5.617 | 5.352 | | | loop bench, transistor run, last 16 cycles, schematic |
| power, analog at 800 MHz | ≤ 14 mW | 4.074 | (3.612) | (4.427) | | | loop bench, transistor run; the row holds at typ only |
| model_agreement | ≤ 20 % | 18.98 | 3.18 | 3.67 | | | loop bench step run, schematic and model |
| cold_start | ≤ 20 µs | 10.535 | 10.612 | 10.583 | 10.446 | 10.517 | model bench, model, CI run started 2026-12-24 16:41 UTC at a32b0b3, after the band search's repair |
| relock, from the wake request | ≤ 8 cycles | 5.5 | 5.5 | 5.5 | 5.5 | 6.5 | model bench, model, CI run started 2026-12-24 16:41 UTC at a32b0b3, after the band search's repair |
| bandwidth | ≤ 4 MHz | 3.196 | 2.961 | 3.129 | 2.837 | 3.059 | model bench, model |
| ref_spur (stretch) | ≤ −35 dBc | −89.48 | −93.14 | −80.17 | −83.98 | −75.68 | model bench, model |
| model_assertions (project row) | 0 | 0 | 0 | 0 | 0 | 0 | model bench, model |
| duty_corners | 46 to 54 % | 48.48 | 48.72 | 50.19 | 48.49 | 51.55 | duty bench, schematic |
| duty_mismatch, 20 fixed-seed samples | 46 to 54 % | 47.34 to 50.18 | | | | | duty bench, at typ |
| logic_bench, logic_reset | 0 | 0 and 0 | | | | | logic bench |
| standby_current (project row, L8, N1) | ≤ 20 µA | 2.49 | 2.46 | 2.55 | 2.45 | 2.61 | standby bench, entered from a running ring, schematic |
| standby_state (project row, N1) | ± 0.2 µA | 0.090 | 0.100 | 0.076 | 0.104 | 0.072 | standby bench, schematic |
| bias_wake (project row, V3) | ≤ 12.5 ns | 5.42 | 6.59 | 4.65 | 6.29 | 5.15 | standby bench, schematic |
| bias_ripple (project row, M10) | ≤ 1 % | 0.024 | 0.013 | 0.046 | 0.012 | 0.053 | standby bench, schematic |
| wake_residual (project row, M9, N2) | ±50 ps | −13.8 | −22.5 | −13.8 | −23.1 | −21.9 | wake bench, schematic |
| restart_residual (project row, C3, M3), worst of 9 | ±50 ps | −16.9 | −29.9 | −18.7 | −29.2 | −35.8 | replica bench, schematic |
| step_halving (project row, L3) | ≤ 0.2 ps | 0.091 | 0.071 | 0.088 | | | loop bench |
| locked_divided_count (L4) | 0 windows | 0 | 0 | 0 | | | loop bench, transistor run |
| locked_correction_sign (L4) | 0 | 0 | 0 | 0 | | | loop bench, transistor run |
| locked_correction_judged (L4, pending) | ≥ 4 of 14 | 3 | 3 | 3 | | | loop bench, transistor run |
| locked_mean_error (L3) | ≤ 25 ps | 8.37 | 5.42 | 8.12 | | | loop bench, transistor run |
| dither_settle, fine_settle | ≤ 210 ps | | 195.73, 198.92 | 103.41, 105.27 | | | dither gate bench, schematic |
| fine_skew | ≤ 10 ps | | 4.06 | 4.13 | | | dither gate bench, schematic |
| fine_glitch | ≤ 1 LSB | | 0.050 | 0.018 | | | fine-code carry bench, schematic |
| replay_dither, replay_period | ≤ 0.9375, ≤ 0.5 LSB | | 0.9375, 0.379 | 0.9375, 0.186 | | | code replay bench, schematic |

The crossings of the specification's ranges are project rows of the DCO's band ends bench, the
standby bench and the wake bench, all met in the CI run. At ss, 1.14 V, −40 °C the range spans
562.06 to 1153.53 MHz with 26.40 % of overlap, the leg ripple is 0.019 % and wake_residual
−13.5 ps, and at ff, 1.14 V, 105 °C the range spans 609.50 to 1270.40 MHz with 32.91 % and the
ripple is 0.020 %. The DCO's supply pushing at the code nearest 800 MHz is −0.499, −1.486, 2.311,
−1.624 and 3.232 ps per mV at typ, slow, fast, slow_bcs and fast_wcs.

The DCO's range over all 16 conditions of process, supply, temperature and passives that the
specification allows is in DCO range over the condition box (`make dco-box`, started
2026-12-24 05:57 UTC on the present circuits, schematic). There the range misses 640 MHz at three
conditions, fmin reaching 681.87 MHz at ff, bcs, 1.14 V, −40 °C, and three attempts on the bias have not closed it. The range
under 20 fixed-seed mismatch samples at typ, fast_wcs, slow and the worst fmin condition is in
four pages, DCO range under mismatch at each (`make dco-mismatch`, started 02:17 to 03:26 UTC, schematic): at fast_wcs
fmax spreads with a sigma of 16.61 % and 9 samples fall below 1000 MHz. Both stand in
`signoff/pending`, and no row judges them until a bias meets them.

Random jitter, the flow's rows and the layout are not built, and the transistor run judges only 3
of its 14 decisions at each corner (row locked_correction_judged). These stand in
`signoff/pending` with their figures and causes, beside the misses found outside the rows (the
receiver on small fast edges, the bias's wake at ss, 1.14 V, −40 °C, where bias_wake reads
14.91 ns).

The CI run at a32b0b3, started 2026-12-24 16:41 UTC, took 4927 s (82 minutes) on 8 cores: unit
tests, a spec stage of 4120 s and a faults stage of 749 s, where all four faults were caught. The
table gives each bench's processor time in that run's spec stage, read from the notes that each
bench prints in its log (the decks' ngspice analysis time), beside the budget of the Fretick
architecture, section 7, and the CI run at d1d3fa4 before it. Many ngspice runs share the 8 cores
for much of the stage, which lengthens every run's processor time. No bench's time grew.

| Bench | Runs | Processor time (s) | At d1d3fa4 (s) | Budget (s) |
|---|---|---|---|---|
| loop | 3 | 11,979 | 13,786 | 9,000 |
| replica | 5 | 6,004 | 6,261 | 2,500 |
| dco and dco_bands | 5 and 2 | 2,801 | 3,186 | 2,000 |
| model | 5 | 3,026 | 3,112 | 1,500 |
| standby and wake | 7 and 6 | 3,715 | 4,338 | 1,000 |
| code replay, fine-code carry, dither gate | 2, 2 and 2 | 3,494 | 3,941 | 1,000 |
| duty | 25 | 1,041 | 1,244 | 650 |
| logic | 1 | 13 | 15 | |
| total | | 32,073 | 35,882 | 18,250 |

The spec stage's time is far over its budget (item ci_time in `signoff/pending`). The loop bench
took 2474 to 2589 s of wall a corner against 40 minutes, and the replica bench took about as long
from Newton's operating point as from the transient it replaced.

The plots are small PNGs in `doc/plots/`: `dco_tuning.png` (tuning curves at typ, from a run of
`make dco` on 2026-12-22 at 01:24, before the present leg bias) and `lock_transient.png` (phase
error of the settling and transistor runs at typ, drawn by `benches/loop_plot.py` from an earlier
sign-off run). Neither has been redrawn since.

## 3. Use

The project needs the sign-off command `signoff`, which is installed on the design machine and in
CI. It runs the benches at the corners of the locked limits, or at those a row names with its
reason, and holds each figure to the
specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. A run that
ends SIGNOFF OPEN has failed only on items listed in `signoff/pending`, the one list of rows not
yet met and parts not yet built, which CI prints.

Two commands do all set-up on a fresh machine. Both create a Python environment in `build/venv`
with the packages of `requirements.txt`.

| Command | What it does |
|---|---|
| `make loop` | The transistor loop at the typical corner, with its figures and the lock transient plot |
| `make test` | The unit tests, then `signoff run` on every configuration in `signoff/` (what CI runs) |

Further targets are `make dco` (tuning table at typ and its plot), `make dco-box` (the DCO's
range at the 16 conditions of the box), `make dco-mismatch` (the DCO's range over 20 mismatch
samples, at typ or at `CORNER=` and `AT=`), `make power` (power by block at typ, which writes
Power by block), `make duty` and `make lint`.
The tools used are ngspice 45 with XSPICE and Icarus co-simulation, Icarus Verilog 13,
Verilator 5, and the IHP SG13G2 kit under `$PDK_ROOT`.

## 4. Contents

The repository is laid out by kind of source.

| Folder | Contents |
|---|---|
| `blocks/` | The six analog blocks and the restart replica, one subcircuit a file |
| `rtl/` | The logic: loop filter, gears, registers |
| `behavioural/` | Real-number DCO, dither gate and divider, fitted to the transistor benches |
| `benches/` | Sign-off benches (dco, duty, standby, model, loop, replica, dither gate, logic), block benches, the co-simulation wrapper |
| `measure/` | Measurement functions used by the benches |
| `model/` | Real-number model around the RTL, its runner and logic bench, and the gear tuning |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, register map, crossings of the corners, DCO datasheet, the DCO over the condition box and under mismatch, design notes, plots |
| `tests/` | Unit tests, with their inputs in `tests/cases/` |
