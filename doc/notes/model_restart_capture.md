<!-- ---------------------------------------------------------------------------
model_restart_capture.md    restart code lost in the model's dither gate
---------------------------------------------------------------------------- -->
# Restart code lost in the model's dither gate

## 1. Failure

The model bench gave a relock of 10.5 reference cycles at typ against the specification's 8, in
the case N = 16, fine 2, drift −0.5 fine step. The other 17 cases took 4.5 to 5.5 cycles
(`signoff sim signoff/fretick.toml model --corner typ`, started 2026-12-22 20:27 UTC, model on
parameters measured on the schematic). The same bench gave 4.5 cycles at slow (started 20:58 UTC) and
5.5 at fast (started 21:06 UTC). It read a restart residual of 53.6 ps at typ, 45.6 ps at slow and −4.9 ps at
fast, where the replica bench reads 21.6, 31.9 and −0.4 ps at N = 20 and fine 32.

## 2. Cause

Three effects were found, in the model runs and scratch runs below.

1. The model's dither gate dropped the code of the restart. A restart takes the code present at
   its first osc rise (the gate's latches stay open until then, Fretick dither gate, run control).
   The model did so only when no load toggle was pending. At the fall that raises run the logic
   also toggles load, and when run rose first, that toggle armed the latency count, and the count
   overruled the capture of the first rise. The ring then ran the first code_latency_cycles
   periods on the code held before the stop. In a trim trial that code lacks the offset, while at
   a wake it holds the offset from standby, so the wake applied the learned offset for more
   periods than the trial that learned it. The typ table has a code latency of 3 cycles, slow 2
   and fast 3. In a scratch run of the relock case with no drift (N = 16, the search's code, typ
   table and parameters) the first phase error after the wake was −14.7 ps with a latency of 3
   and −3.5 ps with 2. The relock gear then overshot to 4-cycle means above the 25 ps lock window
   in some cases, depending on the restart error.
2. The restart error that the model takes is the one at the 800 MHz lock code, fine 53 at typ,
   and the restart latency rises with the fine code. Scratch restart runs of the replica bench's
   deck at typ, coarse 5, N = 16 gave 870.1, 901.8 and 923.8 ps at fine 2, 32 and 53, about
   1.05 ps a fine code, against a fixed 1107.6 ps of replica delay, so an error of −9.6, 22.2
   and 44.3 ps (schematic, 21:17 to 21:25 UTC). The replica's fine bank copy stands at code 32.
   The model bench's own restart deck, on stand-in loads, reads 12.6 ps more at fine 53
   (56.9 ps).
3. Near a band end the trim's offset saturates. At typ the trim learned −49 LSB, and at fine 2
   the held code of about 42 LSB clipped at 0, 7 LSB short of the learned offset.

The model's relock against its restart error shows the first cause. With the typ table and
parameters and only replica_delay_ps changed, the worst relock went from 4.5 to 25.5 cycles with
no order in the error (scratch runs of model/run_model.py with `--cases relock`, 20:43 to 21:15
UTC, model): 17.5 cycles at −60 ps, 5.5 at 0, 10.5 at 5, 4.5 at 10 to 17.5, 9.5 at 25 and 10.5
at 56.9. With code_latency_cycles set to 2 every case relocked in 4.5 cycles at 5, 20 and 56.9 ps,
and with the slow table at a latency of 3 the case at 43.1 ps took 11.5 cycles.

## 3. Fix

The model's dither gate now captures at the first osc rise after a restart whatever the latency
count holds, as the transistor gate does. A known-answer test moves run, the code and load at one
instant in both orders and needs the new code from the first rise. With the typ table and the
same sweep, every error from −40 to +65 ps relocked within 5.5 cycles, and −60 ps left two cases
at 14.5 cycles, where the trim's offset saturates at fine 61 (scratch runs, 21:24 to 21:26 UTC,
model).

The table gives the model bench's runs after the fix, with the circuits unchanged
(`signoff sim signoff/fretick.toml model --corner CORNER`, model on parameters measured on the
schematic). Cold start, bandwidth and spur kept their figures of the runs before the fix.

| Corner | Relock (cycles) | Worst case | Cold start (µs) | Bandwidth (MHz) | Spur (dBc) | Started (UTC) |
|---|---|---|---|---|---|---|
| limit | ≤ 8 | | ≤ 20 | ≤ 4 | ≤ −35 | |
| typ | 5.5 | N = 20, fine 61, drift −0.5 | 10.441 | 3.235 | −82.62 | 21:28 |
| slow | 4.5 | all 18 cases | 11.213 | 3.032 | −92.62 | 21:44 |
| fast | 9.5 | N = 16, fine 2, drift −0.5 | 10.413 | 3.401 | −67.2 | 21:35 |

At fast the first phase error after the wake was −16.7 ps, and with no drift the same case gave
+2.3 ps (scratch run, 21:44 UTC, model), so the trim now holds. What is left is the relock
gear's overshoot: the phase ran −16.7, −26.2, −16.6, 0.0, +26.0, +35.5, +23.6, +16.4 ps, and the
4-cycle mean of the last four is 25.4 ps against the 25 ps lock window. Before the fix the lost
restart code happened to land this case inside the window.

## 4. Open

The relock gear (Kp 8, Ki 3, handing over to tracking at its first sign change) is the logic's.
A scratch sweep of its gains on the three tables after the fix (model/run_model.py with
`--cases relock`, 21:44 to 21:46 UTC, model) held 8 cycles at every corner only at Kp 6, Ki 2,
with 7.5, 6.5 and 7.5 cycles, and Kp 8, Ki 3 gave 5.5, 4.5 and 9.5. No gain pair leaves a margin,
so the gear's hand-over wants a change in the logic rather than new gains. The relock gear now
hands over to the intermediate gear, and row relock is met at every corner (design note on the
relock gear's hand-over). With the leg bias that tracks the ring's speed (design note on the leg
bias that lost the range at the crossings) the bench also relocked in 4.5 cycles at every corner
with the old hand-over (`signoff sim signoff/fretick.toml model`, started 2026-12-22 22:53, 22:58
and 23:03 UTC at fast, typ and slow, model on parameters measured on the schematic), with restart
residuals of 30.5, 46.3 and 50.4 ps at the bench's own codes.

The replica is not changed. Its fine bank copy stands at code 32 while the restart latency moves
by about 1.05 ps a fine code, so the restart error moves by about ±33 ps over the fine range. The
trim learns it at the search's code, and a relock at another fine code, after a change of
reference or a drift of temperature, meets the error of its own code, which the model, taking one
error for every code, does not show. The replica's residual at N = 20 and fine 32 stays 21.6,
31.9 and −0.4 ps (row restart_residual, met). Both stay in the pending list.
