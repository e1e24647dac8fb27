<!-- ---------------------------------------------------------------------------
README.md    Fretick all-digital clock PLL
---------------------------------------------------------------------------- -->
# Fretick

Fretick is an all-digital integer-N clock PLL for the DRAM PHY of a battery-powered SoC, in IHP
SG13G2 with sg13_lv devices and sg13g2_stdcell logic. It multiplies a 40 MHz reference by N = 16 to
24, giving 640 to 960 MHz (800 MHz at N = 20), at 1.2 V ± 5 % from −40 to 105 °C. A three-stage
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
come from one CI run, `.ci/run` on a clean clone with an empty HOME at commit a3900ce, started on
2026-12-22 at 23:30 UTC (called the CI run below). The leg bias in that run tracks the ring's
speed (design note on the leg bias that lost the range at the crossings).

| Row (specification) | Limit | typ | slow | fast | Bench, source |
|---|---|---|---|---|---|
| range_low, lowest frequency | ≤ 640 MHz | 605.94 | 488.25 | 570.41 | DCO bench, schematic |
| range_high, highest frequency | ≥ 960 MHz | 1247.35 | 1001.67 | 1219.94 | DCO bench, schematic |
| band_overlap, least overlap | ≥ 20 % | 32.71 | 27.77 | 27.91 | DCO bench, schematic |
| lock_typical and lock | ≤ 40 cycles | 26 | 27 | 19 | loop bench, settling run |
| lock_fast_late (project row, case C1) | ≤ 40 cycles | 23 | 29 | 29 | loop bench, second settling run |
| cc_jitter, peak to peak | ≤ 8 ps | 5.878 | 5.793 | 4.843 | loop bench, transistor run, last 16 cycles, schematic |
| power, analog at 800 MHz | ≤ 14 mW | 7.998 | (6.841) | (9.710) | loop bench, transistor run; the row holds at typ only |
| model_agreement | ≤ 20 % | 16.80 | 1.56 | 6.81 | loop bench step run, schematic and model |
| cold_start | ≤ 20 µs | 10.413 | 10.637 | 10.667 | model bench, model |
| relock | ≤ 8 cycles | 5.5 | 4.5 | 4.5 | model bench, model |
| bandwidth | ≤ 4 MHz | 3.232 | 3.007 | 3.232 | model bench, model |
| ref_spur (stretch) | ≤ −35 dBc | −87.06 | −92.99 | −76.42 | model bench, model |
| model_assertions (project row) | 0 | 0 | 0 | 0 | model bench, model |
| duty_corners | 46 to 54 % | 48.83 | 48.80 | 50.75 | duty bench, schematic |
| duty_mismatch, 20 fixed-seed samples | 46 to 54 % | 48.28 to 49.91 | | | duty bench, at typ |
| logic_bench, logic_reset | 0 | 0 and 0 | | | logic bench |
| standby_current (project row, L8) | ≤ 20 µA | 2.62 | 2.83 | 5.66 | standby bench, schematic |
| bias_wake (project row, V3) | ≤ 12.5 ns | 4.99 | 8.66 | 12.18 | standby bench, schematic |
| restart_residual (project row, C3) | ±50 ps | 31.4 | 35.7 | 20.0 | replica bench, schematic |
| step_halving (project row, L3) | ≤ 0.2 ps | 0.082 | 0.073 | 0.084 | loop bench |
| locked_divided_count (L4) | 0 windows | 0 | 0 | 0 | loop bench, transistor run |
| locked_correction_sign (L4) | 0 | 0 | 0 | 0 | loop bench, transistor run |
| locked_correction_judged (L4, pending) | ≥ 4 of 14 | 2 | 1 | 3 | loop bench, transistor run |
| locked_mean_error (L3) | ≤ 25 ps | 5.71 | 3.74 | 4.94 | loop bench, transistor run |
| dither_settle, fine_settle | ≤ 210 ps | 140.46, 145.42 | 195.75, 198.92 | 103.46, 105.30 | dither gate bench, schematic |
| fine_skew | ≤ 10 ps | 3.79 | 4.08 | 4.09 | dither gate bench, schematic |
| fine_glitch | ≤ 1 LSB | 0.023 | 0.027 | 0.011 | fine-code carry bench, schematic |
| replay_dither, replay_period | ≤ 0.9375, ≤ 0.5 LSB | 0.9375, 0.363 | 0.9375, 0.376 | 0.9375, 0.201 | code replay bench, schematic |

The crossings of the specification's ranges are project rows of the DCO bench, all met in the CI
run. At ss, 1.14 V, −40 °C the range spans 553.01 to 1135.3 MHz with 25.73 % of overlap, and at
ff, 1.14 V, 105 °C 612.60 to 1277.37 MHz with 32.78 %.

Random jitter, the flow's rows and the layout are not built, and the transistor run judges only
2, 1 and 3 of its 14 decisions (row locked_correction_judged). These stand in `signoff/pending`
with their figures and causes.

The plots are small PNGs in `doc/plots/`: `dco_tuning.png` (tuning curves at typ, from a run of
`make dco` on 2026-12-22 at 01:24, before the faster leg bias) and `lock_transient.png` (phase
error of the settling and transistor runs at typ, drawn by `benches/loop_plot.py` from an earlier
sign-off run). Neither has been redrawn since.

## 3. Use

The project needs the sign-off command `signoff`, which is installed on the design machine and in
CI. It runs the benches at the typical, slow and fast corners and holds each figure to the
specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. A run that
ends SIGNOFF OPEN has failed only on items listed in `signoff/pending`, the one list of rows not
yet met and parts not yet built, which CI prints.

Two commands do all set-up on a fresh machine. Both create a Python environment in `build/venv`
with the packages of `requirements.txt`.

| Command | What it does |
|---|---|
| `make loop` | The transistor loop at the typical corner, with its figures and the lock transient plot |
| `make test` | The unit tests, then `signoff run` on every configuration in `signoff/` (what CI runs) |

Further targets are `make dco` (tuning table at typ and its plot), `make duty` and `make lint`.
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
| `doc/` | Design review, register map, crossings of the corners, design notes, plots |
| `tests/` | Unit tests, with their inputs in `tests/cases/` |
