<!-- ---------------------------------------------------------------------------
loop_step_run.md    step run at 50 steps ran off its codes
---------------------------------------------------------------------------- -->
# Step run at 50 steps ran off its codes

## 1. Failure

The row model_agreement compares the 4-cycle mean phase error of the model and of the transistor
loop after a reference phase step (Fretick architecture, section 7). The first step run had its
own codes, start run and transistor run at 50 steps a DCO cycle, so that it would cost little
beside the transistor run. That version of the bench ran its step part alone at typ
(`signoff sim signoff/fretick.toml loop --corner typ` with the rest left out, started 2026-12-22
14:57 UTC, schematic). Its DCO bench decks at 50 steps set the lock code 433 in band 4, and the
transistor loop started there with the divided edge 14.2 ps late. From the second comparison on
the detector read every edge as early, and the phase error fell to -6.8 ps before the 50 ps step
and to -162.0 ps after it, while the logic's integral rose from 432 to 439. The run stopped on a
fault of its own before the detector deck. Its saved waveforms, read afterwards by the bench's
functions with the model's detector offset set to -1 ps by hand, gave a model that was back at
+14.9 ps by the run's end and a step_error_pct of 319 %.

## 2. Cause

The ring in the loop deck ran about 0.57 ps a period fast of the DCO bench decks at the same
nominal step, 5 integral LSB, which drifts the phase by 10 to 12 ps a reference cycle. At 50
steps a cycle trap reads a ring's period about 2 ps long (design review, finding L3), and the
steps that ngspice really takes depend on every edge of a deck (the logic's buffers, the dither
gate and the reference), so the same nominal step need not give the same period in two decks. A
drift of 0.03 ps a period already moves the model's response by 10 to 14 % of a 40 ps step,
because the decisions all have one sign during the slew and nothing corrects the drift there
(scratch runs of model/run_model.py on a table of band 4 with typ's fine step of 1.813 ps and a
dither step of 0.994 LSB, in both forms of section 4).

The coarse step also saved less than expected. The step run at 50 steps took 137,779 iterations
and 37,484 time points for 15 compared cycles and the setup edges, about 8,600 iterations a
cycle, against about 14,300 a cycle in the transistor run at 200 steps (257,919 for 18 cycles,
loop bench at typ started 05:41 UTC). Its own codes and start run added 6 DCO bench decks and
16,781 iterations.

## 3. Fix

The step run now starts from the transistor run's own codes, logic and start run, at its step of
200 steps a cycle, and runs on its own ngspice process after the settling runs, beside the
transistor run. The table below compares the forms that were weighed, with processor work in
Newton iterations at the rates of section 2.

| Form | Added work | Wall time of the bench | Comparison |
|---|---|---|---|
| Step added to the transistor run after its jitter span, 10 cycles | about 143,000 | 10 cycles longer on the longest chain, about 21 min at 8.9 ms an iteration | both runs start 18 cycles before the step, and the narrow gear's limit cycle differs by one decision |
| Own run at 50 steps, own codes and start | 154,560 and 6 decks | beside the transistor run | ring 0.57 ps a period fast of its codes |
| Own run at 200 steps on the transistor run's codes and start, 11 cycles (chosen) | about 160,000 | beside the transistor run | periods read at the transistor run's step |

The first comparison sees the divided edge 10 ps late, so that the decision before the step reads
late in both runs whatever the detector's offset (0.44 ps in the model bench's detector deck at
typ, up to 4 ps the other way in the loop, item detector_offset_loop). The reference then comes
40 ps late from compared cycle 1, and the run ends 10 cycles after the step. Both runs then pass
the same gears, acquisition before the step, the intermediate gear at it and tracking with the
narrow values (Kp 1, Ki 1, M = 2) after it. In the model on band 4 at typ the phase error falls to
about -35 ps, slews back, crosses zero about 7 cycles after the step and overshoots. The step
comes within the restart windows, where the ring's settling after the restart moved the
transistor run by 1.4 ps against the model in the first run of section 4.

The model runs around the very RTL (model/run_model.py, preset_step) with the same register
writes as the transistor run's logic wrapper, the same codes and the step run's first phase error.
Its table, dither step, restart latency and divider delay are those of the transistor run's codes,
and its detector offset, aperture and receiver delay come from the model bench's detector deck at
the corner, which runs after the step-halving check beside the local table. measure/step_response.py
takes the largest difference of the 4-cycle means from the step on as a share of the step, and
fails a run that does not move by at least half the step in its direction.

## 4. Result

The first run of this form started the loop 20 ps late and took the step at compared cycle 2,
after the restart windows (`signoff sim signoff/fretick.toml loop --corner typ`, started
2026-12-22 15:10 UTC, schematic and model). The table gives its 4-cycle means in ps from cycle 3.

| Run | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 |
|---|---|---|---|---|---|---|---|---|---|
| Step run, transistors | -6.0 | -18.3 | -28.8 | -26.9 | -23.6 | -18.8 | -13.3 | -7.4 | -1.8 |
| Model | -5.0 | -17.1 | -27.8 | -26.2 | -22.8 | -18.1 | -12.4 | -5.8 | 1.6 |

Both ran the same gears, and step_error_pct was 8.65 %, at cycle 11. The phase error before the
step was still 16.7 ps, so the step moved it only to -29.1 ps. The step run took 177,552
iterations and 640 s and ended 43 s after the transistor run, and the detector deck and the model
took 23 s more, so the bench took 1259 s against about 1195 s without the step run. The detector deck
therefore moved beside the local table, and the start and the step moved to 10 ps and cycle 1,
which saves a cycle.

The run in the form now committed (`signoff sim signoff/fretick.toml loop --corner typ`, started
2026-12-22 15:42 UTC, schematic and model) gave a step_error_pct of 12.47 % at typ, at cycle 10,
the run's last. The table gives its 4-cycle means in ps from cycle 3.

| Run | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|
| Step run, transistors | -22.0 | -30.6 | -27.1 | -21.6 | -14.6 | -7.3 | -0.4 | 5.7 |
| Model | -21.1 | -29.6 | -26.2 | -20.5 | -13.5 | -5.6 | 2.8 | 10.7 |

The phase error after the step was -33.4 ps in the transistors and -31.7 ps in the model, both
runs passed the same gears, and the means agreed within 1.1 ps over the slew. They part at
cycle 7, where the transistor loop's detector read a divided edge 2.3 ps early as late and turned
the loop, while the model's detector, with the deck's offset of 0.44 ps, read its edge 1.4 ps
early as early and turned a cycle later (item detector_offset_loop). The difference was still
growing at the run's end, so the figure holds for the 10 cycles after the step and says nothing of
the overshoot that follows. The step run took 164,172 iterations and 523 s and ended 2 s before the
transistor run, and the detector deck took 19 s beside the local table, so the transistor run set
the bench's wall time of 1319 s, with the machine's load near 9.5 on 8 cores. Slow and fast were
not run.
