<!-- ---------------------------------------------------------------------------
model_real_number.md    real-number model of the loop around the RTL
---------------------------------------------------------------------------- -->
# Real-number model of the loop

## 1. Blocks

The model is a set of real-number SystemVerilog blocks in `model/` around the very RTL of `rtl/`,
run in Icarus Verilog with a 1 fs time step. Each block reads its own parameters from the two files
that the model bench writes at a corner, given by path: `period_table.csv` and `model_params.txt`.
A missing file or key, a key given twice or a garbled line stops the run with an error. The table
lists the blocks.

| Block | Equation or behaviour | Parameters |
|---|---|---|
| model_delay (receiver) | ref_clk is ref_in delayed | receiver_delay_ps |
| model_delay (replica) | ref_late is ref_clk delayed, the detector's reference | replica_delay_ps |
| model_detector | late = 1 when the divided rise comes more than offset + n after the reference rise, n normal with sigma aperture from a fixed seed, valid 3 ns after the rise | detector_offset_ps, detector_aperture_ps |
| model_dither_gate | fine_in and frac captured at the latency-th osc rise after a load toggle, and followed by f while run = 0, with a 4-bit accumulator whose carry is dith for the next DCO cycle | code_latency_cycles (rounded to whole cycles) |
| model_dco | T = T(c, f) + (dith · dither_lsb + drift) · (T(c, f + 1) − T(c, f)), with the ring held while run = 0 and its first rise restart_latency_ps after the first rise of ref_clk that finds run high | period table, dither_lsb, restart_latency_ps, bias_wake_ns |
| model_divider | divided rise every N = 16 + p osc rises, delayed, with the count held while run = 0; a realign pulse holds it from a fall of ref_late to the next rise, and it restarts at the osc fall after that rise while the ring runs | divider_delay_ps |

Codes missing from the table are linear between the nearest given codes of their band, or extended
from its two end codes. The drift input moves the period by a share of the local fine step and
stands for temperature drift in standby. The DCO treats a restart less than bias_wake_ns after pd
falls as an assertion failure, as it does pd high with the ring running. The divider's realign input
and ref_clk come from the logic's realign output, which the interface of the analog blocks does not
yet have.

## 2. Bench and assertions

`model/model_bench.sv` joins the blocks and fretick_logic and reads a command file (register writes,
waits, reference phase steps, sinusoidal phase modulation, a new reference period, DCO drift, a
placement of the reference at the next restart). It writes one line per reference cycle: the fall,
the reference rise, the phase error (divided rise less ref_late rise at the detector's inputs, the
nearest divided rise within half a period), the reference's own phase offset, lock, run, pd, the
codes and the STATUS register. The reset is given a falling edge, because flops clocked by div_clk
see no clock during a reset held from time zero and would stay unknown.

Three assertions run in every case. No logic output is unknown after reset. Lock implies a
4-cycle mean within ±25 ps once the ring has run for four rises, and the flag may outlast a stop
of the ring by one rise only. The DCO's bias wake rules of section 1 hold. The lock assertion is
switched off where a case moves the reference itself: the tones of the bandwidth run, the phase
step, and the period jump of a relock case until the codes are preset again.

## 3. Runner

`python3 model/run_model.py --table T --params P --out DIR` compiles the model with the RTL once,
runs the cases below in DIR and prints each figure as `name = value`, each preceded by a line
starting `model:` that names the case. Lock in every case is the specification's: the first cycle
from which every 4-cycle mean stays within ±25 ps, found by `measure.phase.lock_cycle` after the
last unpaired cycle and followed by at least 64 locked cycles. The runner exits non-zero and names
the case when a case does not lock, fails an assertion or cannot run, and then prints no figure for
that row. All counts are in reference cycles and the detector's seed is fixed (1).

| Figure | Case |
|---|---|
| cold_start_us | From the start write (run and start) to lock at N = 16, 20 and 24, each at 40 MHz and with the reference moved so that N times it lies midway between the mid-code periods of two adjacent bands. Each run lasts 1200 cycles, and the figure is the worst. |
| relock_cycles | Cold start, lock, 64 cycles, standby, a drift of ±0.5 fine step, 16 cycles and wake, counted from the fall that takes the wake write. The lock code is the search's own, or fine 2 or fine 61 of the band of the nominal target after a new reference period and a preset, with the learned trim kept. The figure is the worst of 18 cases at N = 16, 20 and 24. |
| bandwidth_mhz | Preset codes, lock flag and narrow gear, then 13 tones of 10 ps from 0.31 to 10 MHz, each settled for 128 cycles and measured over 512. The gain is the divided edge's phase tone over the reference's, and the −3 dB point is interpolated in dB against log frequency. |
| ref_spur_dbc | Preset codes and narrow gear, then the osc rises over 2048 locked cycles. Their phase less a fitted line, taken as a tone at 40 MHz, gives sidebands of half its peak. |

The function `step_response` (and `--step COARSE INTEGRAL`) starts the loop from given codes with
the first comparison at a given phase, lets the logic reach a given gear by its own schedule (the
narrow gear by the lock flag), delays the reference by the step and returns the 4-cycle mean phase
error by cycle, cycle 1 being the first rise that carries the step. The loop bench can compare it
with a transistor run from the same codes, and `figures.step_agreement` gives the largest
difference of the two over the cycles after the step as a percentage of the step.

## 4. Figures

Every figure below comes from the model, with the RTL of branch rtl at commit a4f922c, on two
tables. The synthetic table is T(c, f) = 1777 ps / (1 + 0.07c) · (1 + 0.0015f) at fine codes 0, 8
to 56 by 8 and 63, written by `model/synthetic.py`. The typ table is the `period_table.csv` of the
DCO bench at typ (`signoff sim signoff/fretick.toml dco --corner typ`, 2026-12-22 05:29 to 05:44,
schematic, 50 steps a period, both ends of every band and every code of band 4), with the dither
step of that run (0.941). The model bench, which measures every block at 200 steps a period, is not
yet merged, so no corner has its own full parameter set. The other parameters are the synthetic
ones of `model/synthetic.py` (restart latency 876 ps, divider delay 150 ps, detector offset 2 ps
and aperture 0.5 ps), or those with the restart latency at 5 ps and the divider delay at 0 (`--set
restart_latency_ps=5 --set divider_delay_ps=0`), which stand for a detector whose reference passes
through a replica of the restart and divider path with 5 ps of mismatch left. Each set was run on
2026-12-22 at 05:54 or 05:55 with `python3 model/run_model.py --table DIR/period_table.csv --params
DIR/model_params.txt --out DIR/out`, in 23 to 31 s on one core. A rerun of all four at 06:00 with
the RTL at commit c98e3e3 gave the same figures, in 25 to 35 s.

| Figure | Synthetic table | Synthetic table, 5 ps restart error | Typ table | Typ table, 5 ps restart error |
|---|---|---|---|---|
| cold_start_us | not printed: 13.9 to 27.3 µs, lock assertion failures in 5 of 6 cases | 19.212 (N = 16, 40 MHz) | not printed: 19.3 to 23.7 µs, lock assertion failures in all 6 cases | 14.013 (N = 16, 40 MHz) |
| relock_cycles | not printed: no case relocks | 4.50 | not printed: no case relocks | 4.50 |
| bandwidth_mhz | 3.197 | 3.210 | 3.796 | 3.753 |
| Largest jitter peaking | 3.5 dB at 1.48 MHz | 4.0 dB at 2.03 MHz | 4.5 dB at 2.03 MHz | 4.5 dB at 2.03 MHz |
| ref_spur_dbc | −79.85 | −87.11 | −84.11 | −81.09 |

The phase-step response of the typ table with the 5 ps restart error, from coarse 4 and integral
432 with a 100 ps step (`python3 model/run_model.py ... --step 4 432 --gear G`, run on 2026-12-22
at 06:03, model, RTL at commit c98e3e3), is given below as the 4-cycle mean in ps by cycle after
the step.

| Gear | 0 | 1 | 4 | 8 | 12 | 16 | 24 | 32 | 40 | 48 | 56 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tracking | 4.2 | −22.0 | −105.2 | −62.8 | 7.1 | 33.5 | −2.2 | 4.0 | 2.5 | 5.6 | 6.7 |
| narrow | 5.8 | −19.1 | −96.7 | −78.1 | −41.7 | 9.1 | 68.2 | 45.8 | −35.8 | −60.5 | −4.3 |

The narrow gear recovers at 7 to 11 ps a cycle and overshoots by two thirds of the step, so a 100 ps
step takes it far beyond the small-signal loop that sets the bandwidth.

The failures are design failures with notes of their own: the restart error beyond the trim, the
lock flag back before relock, and the divided falls counted at the reference's falls, which makes
the 19.2 µs cold start. The largest 4-cycle mean under the bandwidth tones was 40 to 53 ps, which
the lock assertion does not judge there.

The self-checking logic bench (`python3 model/logic_bench.py --out DIR`, section 5) ran its 21
cases on the synthetic table with the 5 ps restart error and the same RTL on 2026-12-22 at 05:59
and printed `failures = 0`, in 26 s on one core. Run on the RTL of commit c1ffe97 in a copy of the
project, whose band search read a ring on target as slow, it printed `failures = 20` (before its
two standby cases were added).

## 5. Logic bench

`model/logic_bench.py` closes the logic's loops around the model on the synthetic table with the
5 ps restart error of section 4 and checks each case. It prints one line a case and
`failures = N`, the number of failed checks, assertion failures among them, and exits non-zero only
when the model cannot run. The table lists its cases.

| Case | Checks |
|---|---|
| cold start at N = 16, 20, 24 | lock within 800 cycles of the start write, lock output high, state closed, no flag, p right |
| target beyond band 15 at fine 0, and beyond band 0 at fine 63 (10 %) | err_range and state 7, lock output never high, ring running |
| standby and freeze in the coarse, fine and trim phases | run, pd and state held as the mode gives, a new search from its first window (coarse 8, fine 56) after the return, then lock |
| freeze of 1, 100 and 10 000 cycles when locked | ring running and codes held in freeze, no search or trim after it, lock regained |
| standby when locked, with ±0.5 fine step of drift | no search or trim after the wake, lock within 8 cycles of the wake write |
| change of N from 20 to 24 when locked | lock output low at once, a new search, p = 8, lock regained |
| integral driven to 0 and to 1023 (target 1 % beyond band 7's ends) | I read at its limit, and never beyond 256 codes of it |
| slow overshoot (acquisition Kp 12, codes two fine steps slow, 312 ps late) | the 4-cycle mean passes −25 ps, no lock assertion, lock reached |
| refused writes (N of 15 and 25, Ki 0, mode 3, lock changes 0) | err_cfg set by each, the register unchanged, a valid N then taken |

## 6. Limits of the model

The detector's decision noise is the only noise in the model, and the ring has no supply or
temperature dependence beyond the drift input. The receiver is a fixed delay, the divider's delay
does not depend on N, and its duty is exactly 50 %. The code latency is a whole number of osc
cycles. The restart replica is a fixed delay (replica_delay_ps, read by the model bench at the
corner's lock code), so its small change with N and with the fine code is left out.
