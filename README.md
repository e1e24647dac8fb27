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
come from one CI run, `.ci/run` on a clean clone with an empty HOME at commit 1ea227c, started on
2026-12-23 at 18:31 UTC (called the CI run below); it took 5478 s and ended SIGNOFF OPEN, every
failure on the pending list. The limits hold five corners: typ, slow (ss, 1.14 V, 105 °C, wcs
passives), fast (ff, 1.26 V, −40 °C, bcs passives), and slow_bcs and fast_wcs, which cross the
passives against the transistors. The loop bench's rows hold at the first three, and the dither
gate, fine-code carry and code replay rows at slow and fast, where the five-corner CI run started
13:09 UTC found every one of their figures worst.

| Row (specification) | Limit | typ | slow | fast | slow_bcs | fast_wcs | Bench, source |
|---|---|---|---|---|---|---|---|
| range_low, lowest frequency | ≤ 640 MHz | 614.97 | 483.59 | 607.74 | 497.50 | 477.01 | DCO bench, schematic |
| range_high, highest frequency | ≥ 960 MHz | 1265.16 | 992.05 | 1290.00 | 1020.57 | 1038.46 | DCO bench, schematic |
| band_overlap, least overlap | ≥ 20 % | 33.45 | 28.08 | 29.82 | 27.97 | 24.37 | DCO bench, schematic |
| lock_typical and lock | ≤ 40 cycles | 20 | 20 | 34 | | | loop bench, settling run |
| lock_fast_late (project row, case C1) | ≤ 40 cycles | 28 | 27 | 21 | | | loop bench, second settling run |
| cc_jitter, peak to peak | ≤ 8 ps | 5.823 | 5.600 | 5.331 | | | loop bench, transistor run, last 16 cycles, schematic |
| power, analog at 800 MHz | ≤ 14 mW | 4.059 | (3.627) | (4.403) | | | loop bench, transistor run; the row holds at typ only |
| model_agreement | ≤ 20 % | 13.95 | 1.55 | 4.68 | | | loop bench step run, schematic and model |
| cold_start | ≤ 20 µs | 10.528 | 10.600 | 10.578 | 10.437 | 10.513 | model bench, model |
| relock | ≤ 8 cycles | 4.5 | 4.5 | 4.5 | 4.5 | 4.5 | model bench, model |
| bandwidth | ≤ 4 MHz | 3.214 | 2.978 | 3.200 | 2.962 | 2.915 | model bench, model |
| ref_spur (stretch) | ≤ −35 dBc | −76.14 | −83.49 | −67.77 | −90.56 | −101.44 | model bench, model |
| model_assertions (project row) | 0 | 0 | 0 | 0 | 0 | 0 | model bench, model |
| duty_corners | 46 to 54 % | 48.48 | 48.72 | 50.21 | 48.49 | 51.56 | duty bench, schematic |
| duty_mismatch, 20 fixed-seed samples | 46 to 54 % | 46.82 to 50.31 | | | | | duty bench, at typ |
| logic_bench, logic_reset | 0 | 0 and 0 | | | | | logic bench |
| standby_current (project row, L8) | ≤ 20 µA | 2.61 | 2.43 | 5.72 | 2.41 | 5.79 | standby bench, schematic |
| bias_wake (project row, V3) | ≤ 12.5 ns | 5.46 | 6.59 | 4.77 | 6.31 | 5.30 | standby bench, schematic |
| bias_ripple (project row, M10) | ≤ 1 % | 0.023 | 0.014 | 0.047 | 0.012 | 0.053 | standby bench, schematic |
| wake_residual (project row, M9) | ±50 ps | −15.4 | −23.9 | −11.6 | −24.6 | −16.0 | wake bench, schematic |
| restart_residual (project row, C3, M3), worst of 9 | ±50 ps | 33.3 | −33.9 | 37.5 | −33.1 | −37.6 | replica bench, schematic |
| step_halving (project row, L3) | ≤ 0.2 ps | 0.083 | 0.071 | 0.086 | | | loop bench |
| locked_divided_count (L4) | 0 windows | 0 | 0 | 0 | | | loop bench, transistor run |
| locked_correction_sign (L4) | 0 | 0 | 0 | 0 | | | loop bench, transistor run |
| locked_correction_judged (L4, pending) | ≥ 4 of 14 | 2 | 3 | 4 | | | loop bench, transistor run |
| locked_mean_error (L3) | ≤ 25 ps | 3.69 | 8.97 | 6.71 | | | loop bench, transistor run |
| dither_settle, fine_settle | ≤ 210 ps | | 195.77, 198.97 | 103.50, 105.28 | | | dither gate bench, schematic |
| fine_skew | ≤ 10 ps | | 4.07 | 4.13 | | | dither gate bench, schematic |
| fine_glitch | ≤ 1 LSB | | 0.049 | 0.020 | | | fine-code carry bench, schematic |
| replay_dither, replay_period | ≤ 0.9375, ≤ 0.5 LSB | | 0.9375, 0.379 | 0.9375, 0.198 | | | code replay bench, schematic |

The crossings of the specification's ranges are project rows of the DCO bench, on its band ends
only, and of the standby bench, all met in the CI run. At ss, 1.14 V, −40 °C the range spans 562.39
to 1154.75 MHz with 26.37 % of overlap, and at ff, 1.14 V, 105 °C 609.73 to 1271.59 MHz with
32.91 %. The DCO's supply pushing, its range under 20 mismatch samples and its figures at every corner
are in the Fretick DCO datasheet, and the loop's power by block at typ (4.059 mW in all, the
restart replica 0.194 mW with its bias lines) in Power by block, from `make power` started
2026-12-23 07:09 UTC, before the replica's bias line capacitors.

Random jitter, the flow's rows and the layout are not built, and the transistor run judges only 2,
3 and 4 of its 14 decisions (row locked_correction_judged). These stand in `signoff/pending` with
their figures and causes, beside the misses found outside the rows (the receiver on small fast
edges, the bias's wake at ss, 1.14 V, −40 °C).

The CI run took 91 minutes on 8 cores (5478 s), against the aim of 60: its spec stage took 4713 s
and its faults stage 691 s, where all three faults were caught, and it ended SIGNOFF OPEN. The CI
run before it (13:09 UTC, e1c28b6), with more runs, took 73 minutes. The item ci_time in
`signoff/pending` holds the time.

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

Further targets are `make dco` (tuning table at typ and its plot), `make dco-mismatch` (the
DCO's range over 20 mismatch samples at typ), `make power` (power by block at typ, which writes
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
| `doc/` | Design review, register map, crossings of the corners, design notes, plots |
| `tests/` | Unit tests, with their inputs in `tests/cases/` |
