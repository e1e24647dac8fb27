<!-- ---------------------------------------------------------------------------
loop_correction_sign.md    correction sign judged against the logic's own input
---------------------------------------------------------------------------- -->
# Correction sign judged against the logic's own input

## 1. Failure

The transistor run of the loop bench counted corrections of the wrong sign by comparing each move
of the logic's output code with the late input that the logic itself had read, both from the
logic's trace. A detector of swapped polarity gives moves that agree with its own decisions, so the
count stayed 0 whatever the detector did (design review, finding L4).

## 2. Cause

Both sides of the comparison came from the logic. Nothing in the count looked at the circuit's
phase error or at the ring's response.

## 3. Fix

The count now comes from measured edges only (measure/correction.py). Decision k at reference rise
k moves the codes at the fall after it. Its correction is the change of the time of N = 20 clk_out
periods from the code window before that fall to the window after it, each window starting one DCO
period after its fall. A late divided edge must shorten the window. A decision is judged only when
its measured phase error exceeds 3 ps, the detector's offset budget, and its window time moves by
more than two fine or dither steps.

The second floor is needed because the dither gate spreads a fraction over the window in whole
dither pulses. With the code unchanged, two successive windows differ by up to one pulse either
way, and a pulse at a window's end splits its effect with the next window. A move of one or two integral LSB shifts the window by 0 to 3 or 1 to 4 pulses, always in the
right direction. In the narrow gear (Kp 1, M = 2) one decision moves the window by 2.3 or 4.5 ps
on average against a pulse of about 1.8 ps, and the phase error in lock seldom exceeds the offset
budget, so only some decisions are judged. The bench prints their number (locked_judged_signs), and a project
row holds it.

In the unit tests (tests/test_measure_correction.py) a synthetic loop of one DCO cycle a step
(Kp 1, Ki 1, M = 2, dither cell 0.94 of a step, floors of 0.5 ps and 1.5 steps, no split
pulses) judges 17 of 38
decisions with no wrong sign, and the same loop with the detector's polarity swapped runs away and
gives 10 judged decisions, all wrong. The same synthetic loop at 44 lock targets from 512 to 528
LSB, with the bench's 3 ps floor, judges 0 to 5 of its decisions 3 to 17 (mean 1.4).

## 4. Result

The first transistor run with this count (loop bench at typ, `signoff sim signoff/fretick.toml
loop --corner typ`, started 2026-12-22 05:41 UTC, schematic) ended with an error of its own: the
window after each of the last two decisions ran past the end of the run, so the bench failed and
printed no transistor figure. Those two decisions are now left out, and 14 decisions (3 to 16)
remain. Read from the run's saved waveforms, unchanged codes moved the window by up to 2.9 ps
(1.6 dither steps), more than the first floor of 1.5 steps, so the floor is now two steps. The
bench's functions then give 4 judged decisions and no wrong sign, with the divided count 20 in
all 17 windows.

The bench's transistor run alone at slow, started by hand at 06:42 UTC from the codes of the loop
bench's slow run of 06:16 (`LOOP_WORKERS=1 LOOP_TRANSISTOR=0 signoff sim signoff/fretick.toml loop
--corner slow`, schematic), judged 3 decisions, of which 2 went the wrong way: at -4.1 and -4.0 ps
of measured phase error the detector read late and the window shortened by 3.7 ps. These are true
wrong signs against the measured phase error, from the detector's offset in the loop (note
"Transistor run fast by a step's error on its period", section 4), and the row fails there.

