<!-- ---------------------------------------------------------------------------
loop_locked_start_offset.md    transistor run fast by a step's error on its period
---------------------------------------------------------------------------- -->
# Transistor run fast by a step's error on its period

## 1. Failure

The loop bench's transistor run started at the lock code of the bench's own DCO runs, yet its
ring ran about 2 ps a cycle fast at typ and drifted by up to 257 ps over its ten cycles (sign-off
run of 2026-12-22 02:05, schematic). Its 4-cycle mean reached 228 ps at typ, 184 ps at slow and
172 ps at fast, so the run never showed the loop in lock.

## 2. Cause

The lock code and the behavioural blocks' periods were read from DCO bench decks whose time step
was a fiftieth of a guessed longest period (2.6 ns in the coarse search), 23 to 46 steps a DCO
cycle, while the transistor run used 200. At the coarser step trap reads a ring's period about
2 ps (0.17 %) longer, more than one fine step (design review, finding L3). The code was also set as
if the dither cell were exactly one fine step.

## 3. Fix

Every period that sets a code or fits the behavioural blocks is now read at the transistor run's
step, 6.25 ps (200 steps a DCO cycle at 800 MHz), through the DCO bench's steps keyword. The
integral code takes the measured dither step (measure/table.py). The bench checks the step
itself: the lock band's estimated code, read in one DCO bench deck at 200 and at 400 steps a
cycle, must move by at most 0.2 ps (project row step_halving).

## 4. Result

The loop bench at typ (`signoff sim signoff/fretick.toml loop --corner typ`, started 2026-12-22
05:41 UTC, schematic) read step_halving_ps 0.084 at fine 29 of band 4, a fine step of 1.813 ps and a
dither step of 0.994 LSB, and set the lock code 449 (fine 28, fraction 1). Its transistor run,
started there, stayed in lock over all 18 cycles: the largest phase error was 12.2 ps and the
largest 4-cycle mean 9.7 ps, against 228 ps before. Its transistor figures were read from the run's
saved waveforms by the bench's own functions after a fix to the count of judged decisions (note
"Correction sign judged against the logic's own input"). The phase error stayed between -12.2 and
-0.3 ps, because the detector in the loop reads an early edge of up to 3.7 ps as late (its decisions
flip between -3.7 and -5.5 ps), more than the plan's offset budget of 3 ps. The detector's own bench
had flipped within 1 ps of zero at typ, with its own edges. At slow the bench's transistor run alone
(started by hand at 06:42 UTC from the codes of the loop bench's slow run of 06:16, schematic) gave
a largest 4-cycle mean of 9.5 ps, with the detector's decisions flipping between -4.1 and -5.9 ps.
