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
or from the real-number model on parameters measured on them. No layout has been extracted. Most
come from one CI run, `.ci/run` on a clean clone started on 2026-12-22 at 16:49 UTC (called the CI
run below). In that run four benches did not finish: the standby and replica benches, whose decks
still had the old dither gate ports, the DCO bench at ss, 1.14 V, −40 °C, which found no operating
point (design note on the DCO bench without an operating point when cold), and the loop bench,
whose step run stopped at a missing model key after every other figure was printed. Their figures
come from the runs named in the last column, made after the repair. The step run's figure is the
CI run's own saved ngspice logs read again through the repaired bench, with the model rerun. The dither gate,
fine-code carry and code replay rows come from `signoff sim` runs on the gate with its upper
fraction registered (design note on the upper fraction's register).

| Row (specification) | Limit | typ | slow | fast | Run, source |
|---|---|---|---|---|---|
| range_low, lowest frequency | ≤ 640 MHz | 605.94 | 488.26 | 570.38 | DCO bench, `signoff sim`, typ and fast 21:58, slow 22:13 UTC, schematic |
| range_high, highest frequency | ≥ 960 MHz | 1247.5 | 1001.7 | 1219.8 | DCO bench, `signoff sim`, typ and fast 21:58, slow 22:13 UTC, schematic |
| band_overlap, least overlap | ≥ 20 % | 32.72 | 27.72 | 27.88 | DCO bench, `signoff sim`, typ and fast 21:58, slow 22:13 UTC, schematic |
| lock_typical and lock | ≤ 40 cycles | 20 | 20 | 19 | loop bench, settling run, CI run |
| lock_fast_late (project row, case C1) | ≤ 40 cycles | 28 | 28 | 29 | loop bench, second settling run, CI run |
| cc_jitter, peak to peak (pending) | ≤ 8 ps | 8.057 | 5.813 | 5.559 | loop bench, transistor run, last 16 cycles; typ `signoff sim` 21:51 UTC on the present dither gate, slow and fast CI run |
| power, analog at 800 MHz | ≤ 14 mW | 5.785 | (5.591) | (6.194) | loop bench, transistor run, CI run; the row holds at typ only |
| model_agreement | ≤ 20 % | 8.80 | 2.64 | 4.87 | loop bench step run and model, CI run's logs read again |
| cold_start | ≤ 20 µs | 10.441 | 11.213 | 10.413 | model bench, CI run, model |
| relock (pending) | ≤ 8 cycles | 5.5 | 4.5 | 9.5 | model bench, `signoff sim`, typ 21:28, slow 21:44, fast 21:35 UTC, after the model's dither gate mend, model |
| bandwidth | ≤ 4 MHz | 3.235 | 3.032 | 3.401 | model bench, CI run, model |
| ref_spur (stretch) | ≤ −35 dBc | −82.62 | −92.62 | −67.2 | model bench, CI run, model |
| duty_corners | 46 to 54 % | 49.10 | 48.79 | 50.44 | duty bench, CI run, schematic |
| duty_mismatch, 20 fixed-seed samples | 46 to 54 % | 48.05 to 49.99 | | | duty bench, CI run, at typ |
| logic_bench, logic_reset | 0 | 0 and 0 | | | logic bench, CI run |
| standby_current (project row, L8) | ≤ 20 µA | 2.62 | 2.82 | 5.66 | standby bench, `signoff sim`, typ 22:27, slow 22:29, fast 22:30 UTC |
| bias_wake (project row, V3) | ≤ 12.5 ns | 4.99 | 8.66 | 12.18 | standby bench, `signoff sim`, typ 22:27, slow 22:29, fast 22:30 UTC |
| step_halving (project row, L3) | ≤ 0.2 ps | 0.084 | 0.071 | 0.085 | loop bench, CI run |
| locked_divided_count (L4) | 0 windows | 0 | 0 | 0 | loop bench, transistor run, CI run |
| locked_correction_sign (L4) | 0 | 0 | 0 | 0 | loop bench, transistor run, CI run |
| locked_correction_judged (L4, pending) | ≥ 4 of 14 | 1 | 0 | 0 | loop bench, transistor run, CI run |
| locked_mean_error (L3) | ≤ 25 ps | 5.90 | 3.86 | 4.35 | loop bench, transistor run, CI run |
| dither gate rows (settle, skew, count, power, glitch) | | met | met | met | dither gate and fine retime benches, `signoff sim`, 21:30 to 21:51 UTC |
| replay_dither, replay_period | ≤ 0.9375, ≤ 0.5 LSB | 0.9375, 0.392 | 0.9375, 0.388 | 0.9375, 0.206 | code replay bench, `signoff sim`, 21:07 to 21:29 UTC |

The crossings of the specification's ranges are project rows of the DCO bench. With the leg bias
that tracks the ring's speed (design note on the leg bias that lost the range at the crossings),
the range spans 553.01 to 1135.3 MHz with 25.76 % of overlap at ss, 1.14 V, −40 °C and 612.60 to
1277.4 MHz with 32.73 % at ff, 1.14 V, 105 °C (`signoff sim`, started 22:13 and 22:27 UTC). The
DCO and standby rows above come from runs with that bias. Every other figure in the table
predates it, and the benches that use the DCO are to be run again.

Random jitter, the flow's rows and the layout are not built. The rows that fail stand in
`signoff/pending` with their figures and causes. The README's table will take every figure from a
single run once every bench finishes in one.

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
