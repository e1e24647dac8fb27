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

All figures below but the loop bench's come from one sign-off run, `signoff run
signoff/fretick.toml` started on 2026-12-22 at 02:05 (called the sign-off run below), on the
blocks' schematics: hand-written transistor netlists with estimated wire loads, no layout extracted. That run ended SIGNOFF FAIL only
because of two pending rows that had become met, which were then removed from `signoff/pending`;
nothing else failed outside the list. The DCO has not been drawn, so no figure comes from an
extracted layout, and no row of the real-number model was measured in that run.

The loop bench runs the specification's two-run form, because the 56-cycle transistor loop would
take about 75 minutes a corner (design note on the loop's run time). Its settling run closes the
loop with the logic in co-simulation around the transistor receiver and detector and the
behavioural DCO, dither gate and divider, fitted at the corner to the transistor DCO's periods,
dither step, restart latency and divider delay, all read at the transistor run's step. Its
transistor run holds all six blocks on transistors for 2 + 16 reference cycles, started at the
lock code with no phase error and with every gear preset to the narrow values (Kp 1, Ki 1, M = 2
in tracking), because the logic has no narrow gear yet.

The loop bench's rows were rerun after that change, apart from the sign-off run, and the table
names these runs. Run A is `signoff sim signoff/fretick.toml loop --corner typ` started
2026-12-22 05:41 UTC. It printed the codes and settling figures, then failed on an error of the
bench's own at the end of its transistor run (design note on the correction sign), so its
transistor figures were read from its saved waveforms by the bench's functions after the fix.
Runs B and C are the same command at slow (06:16) and fast (06:41) with `LOOP_WORKERS=1
LOOP_TRANSISTOR=0`, which leave the transistor run out and so fail. Run D is the bench's
transistor run alone at slow, started by hand at 06:42 from the codes of run B. Run E is the
command of run A started 2026-12-22 15:42 UTC, with the step run that compares the model with the
transistors after a phase step (design note "Step run at 50 steps ran off its codes"). All are on the
schematic.

| Row (specification) | Limit | typ | slow | fast | Run, source |
|---|---|---|---|---|---|
| range_low, lowest frequency | ≤ 640 MHz | 601.4 | 496.3 | 592.2 | DCO bench, schematic |
| range_high, highest frequency | ≥ 960 MHz | 1240.7 | 1018.6 | 1268.7 | DCO bench, schematic |
| band_overlap, least overlap of adjacent bands | ≥ 20 % | 32.7 | 28.0 | 28.5 | DCO bench, schematic |
| lock_typical and lock, lock time | ≤ 40 cycles | 19 | 20 | 19 | loop bench, settling run, runs A, B, C |
| lock_fast_late (project row, review case C1) | ≤ 40 cycles | 29 | 21 | 28 | loop bench, second settling run, runs A, B, C |
| cc_jitter, cycle-to-cycle, peak to peak | ≤ 8 ps | 5.87 | 5.58 | not run | loop bench, transistor run, last 16 cycles, runs A and D |
| power, analog at 800 MHz | ≤ 14 mW | 3.07 | (2.98) | not run | loop bench, transistor run, runs A and D; the row holds at typ only |
| duty_corners, loaded output duty | 46 to 54 % | 49.01 | 48.62 | 50.94 | duty bench, schematic |
| duty_mismatch, 20 fixed-seed samples | 46 to 54 % | 47.94 to 49.72 | | | duty bench, schematic, at typ |
| step_halving (project row, review L3) | ≤ 0.2 ps | 0.084 | 0.074 | 0.084 | loop bench, one code at 200 and 400 steps a cycle, runs A, B, C |
| locked_divided_count (project row, L4) | 0 windows | 0 | 0 | not run | loop bench, transistor run, runs A and D |
| locked_correction_sign (project row, L4) | 0 | 0 | 2 | not run | loop bench, transistor run, runs A and D |
| locked_correction_judged (project row, L4) | ≥ 4 of 14 | 4 | 3 | not run | loop bench, transistor run, runs A and D |
| locked_mean_error (project row, L3) | ≤ 25 ps | 9.7 | 9.5 | not run | loop bench, transistor run, runs A and D |
| model_agreement, model against transistors after a 40 ps step | ≤ 20 % | 12.47 | not run | not run | loop bench, step run (schematic) and model, run E |
| cold_start, relock, bandwidth, random_jitter | | not measured | | | the model bench stops before the model, and the random-jitter estimate is not built (pending) |
| logic_bench, logic_reset, setup_slack, hold_slack, route_violations | | not measured | | | the logic bench and flow are not built (pending) |

The DCO and loop benches print further figures, which no row holds. The table gives them from the
same run.

| Figure | Plan | typ | slow | fast | Run, source |
|---|---|---|---|---|---|
| Frequency at coarse 8, fine 32 (corner spread) | fast over slow ≤ 1.35 | 949.1 MHz | 781.4 MHz | 952.4 MHz | DCO bench, schematic |
| Fine step at 800 MHz | 1.5 to 1.9 ps | 1.816 ps | 1.665 ps | 1.894 ps | DCO bench, schematic |
| Worst fine DNL in the band of 800 MHz | ≤ 0.3 LSB | 0.099 | 0.111 | 0.155 | DCO bench, schematic |
| Dither step | 1 ± 0.1 LSB | 0.941 | 0.996 | 0.959 | DCO bench, schematic |
| Restart latency, reference edge to first osc rise | | 876 ps | 1114 ps | 717 ps | DCO bench, schematic |
| DCO power at the code nearest 800 MHz | ring and bias ≤ 4 mW | 2.21 mW | 2.20 mW | 2.34 mW | DCO bench, schematic |
| Dither pulses in the last 16 cycles | more than 0 | 24 | 88 | not run | loop bench, transistor run, runs A and D |
| Largest phase error of the transistor run | | 12.2 ps | 11.9 ps | not run | loop bench, transistor run, runs A and D |
| Wall time of the transistor run, 18 cycles | | 2288 s | 1816 s | not run | loop bench, one thread, load near 11 on 8 cores, runs A and D |

The fine step at fast lies just inside the plan's 1.9 ps, and it moves by about 0.15 ps with the
code at which it is read. At the transistor run's step the loop bench read a fine step of 1.813 ps
and a dither step of 0.994 LSB at typ (run A), and 1.549 ps and 0.992 LSB at slow (run B). The
transistor run now stays in lock from its start. Its phase error at typ lies between −12.2 and
−0.3 ps, because in the loop the detector reads an early edge of up to 3.7 ps as late, more than
the plan's offset budget of 3 ps (design note on the start offset). At slow (run D) it reads an
early edge of up to 4.1 ps as late, and two of the three judged corrections went the wrong way
against the measured phase error (decisions 10 and 16, at −4.1 and −4.0 ps), so
locked_correction_sign and locked_correction_judged fail there and are pending.

The plots are small PNGs in `doc/plots/`: `dco_tuning.png` (tuning curves at typ, from a
run of the `make dco` command on 2026-12-22 at 01:24, on the schematic, before the last change to
the output inverter's ratio, which moved fmin, fmax and the fixed-code frequency at typ by less
than 0.1 %) and `lock_transient.png` (phase error of
the settling and transistor runs at typ, drawn by `benches/loop_plot.py` from the sign-off run).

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
| `benches/` | Sign-off benches (dco, duty, loop), block benches, the co-simulation wrapper |
| `measure/` | Measurement functions used by the benches |
| `model/` | Real-number model around the RTL, its runner and logic bench, and the gear tuning |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, register map, crossings of the corners, design notes, plots |
| `tests/` | Unit tests, with their inputs in `tests/cases/` |
