<!-- ---------------------------------------------------------------------------
logic_relock_handover.md    relock gear's hand-over to tracking overshoots
---------------------------------------------------------------------------- -->
# Relock gear's hand-over

## 1. Failure

With half a fine step of drift in standby the model bench gave a relock of 9.5 reference cycles
at fast against the specification's 8, in the case N = 16, fine 2, drift −0.5 fine step
(`signoff sim signoff/fretick.toml model --corner fast`, started 2026-12-22 22:42 UTC, model on
parameters measured on the schematic). Typ gave 5.5 and slow 4.5 (started 22:43 and 22:51 UTC).
The restart trim held (+2.3 ps at the wake with no drift, design note on the restart code lost in
the model's dither gate). The phase ran −16.7, −26.2, −16.6, 0.0, +26.0, +35.5, +23.6, +16.4 ps
from the first comparison after the wake, and the 4-cycle mean of the last four reached 25.4 ps
against the 25 ps lock window.

## 2. Cause

The relock gear (Kp 8, Ki 3) handed over to tracking (Kp 3, Ki 1) at its first sign change. Its
integral moves 3 LSB a window, so by the first sign change, about four windows after the wake, it
has passed the drift of about 8 LSB by a few LSB. Tracking's kick of 3 LSB cannot hold a frequency
error of that size, so the phase runs on past the window until tracking's integral, at 1 LSB a
window, has taken the overshoot back. New gains alone do not mend it. A scratch sweep of the relock
gear's gains (Kp 4 to 12, Ki 1 to 3, 21:44 to 21:46 UTC, model) held 8 cycles at every corner only
at Kp 6, Ki 2, with 7.5, 6.5 and 7.5 cycles.

## 3. Fix

The relock gear now hands over to the intermediate gear (Kp 8, Ki 2) at its first sign change. Its
kick holds the overshoot while its integral takes it back, and it hands over to tracking, or to the
narrow gear once lock has been found, at the second decision of a run after 8 windows, as it does
after acquisition. Gains and reset values are unchanged. In the case of section 1 the phase now ran
−16.7, −26.2, −16.6, 0.0, +26.0, +35.5, +18.9, −4.8, −14.3, +2.3 ps, and its largest 4-cycle mean
was 20.1 ps (scratch run, 22:50 UTC, model). The logic's wake tests now require the gear
after the relock gear to be the intermediate gear.

The first table compares five hand-overs in scratch runs of `python3 model/run_model.py --cases
relock` on the tables and parameters of the runs in section 1 (2026-12-22 22:49 to 23:00 UTC,
model). The worst mean is the largest 4-cycle mean of the phase error over every case after the
wake.

| Hand-over at the relock gear's end | typ (cycles) | slow (cycles) | fast (cycles) | Worst mean (ps) |
|---|---|---|---|---|
| limit, lock window | ≤ 8 | ≤ 8 | ≤ 8 | ≤ 25 |
| first sign change, to tracking (before) | 5.5 | 4.5 | 9.5 | 26.9 |
| first sign change, to intermediate (fix) | 4.5 | 4.5 | 4.5 | 22.0 |
| one decision after the first sign change, to tracking | 16.5 | 14.5 | 14.5 | 47.1 |
| second sign change, to tracking | 13.5 | 4.5 | 10.5 | 27.6 |
| first sign change, to intermediate, left at its next second decision of a run | 11.5 | 12.5 | 13.5 | 36.8 |

With the fix, a sweep of the relock gear's gains (Kp 6, 8, 10 and 12, Ki 2 and 3, typ and fast,
22:51 to 22:53 UTC, model) gave its fewest cycles at the reset values, Kp 8 and Ki 3, with 4.5 at
both corners, and 5.5 or more everywhere else. The second table gives the margin of the fix beyond
the specification's case in the same scratch runs (22:54 to 22:59 UTC, model), with the replica's
delay moved from its measured value or the drift raised to 0.6 fine step.

| Change | Before, typ / slow / fast (cycles) | Fix, typ / slow / fast (cycles) |
|---|---|---|
| replica delay −20 ps | 25.5 / 24.5 / 4.5 | 7.5 / 8.5 / 5.5 |
| replica delay −10 ps | 24.5 / 4.5 / 9.5 | 5.5 / 5.5 / 4.5 |
| replica delay +10 ps | 9.5 / 4.5 / 4.5 | 4.5 / 4.5 / 4.5 |
| replica delay +20 ps | 4.5 / 4.5 / 5.5 | 4.5 / 4.5 / 4.5 |
| drift ±0.6 fine step | 11.5 / 5.5 / 11.5 | 6.5 / 5.5 / 6.5 |

The sequence bench's sweep (`python3 model/tune/run_relock.py`, 22:59 UTC, model) kept its figures
with the fix, relock within 5 cycles, cold start within 464 cycles and a first phase error after
the trim within 2.1 ps.

## 4. Result

The table gives the model bench's runs on the mended logic (`signoff sim signoff/fretick.toml
model --corner CORNER`, model on parameters measured on the schematic).

| Corner | Relock (cycles) | Cold start (µs) | Bandwidth (MHz) | Assertion failures | Started (UTC) |
|---|---|---|---|---|---|
| limit | ≤ 8 | ≤ 20 | ≤ 4 | 0 | |
| typ | 4.5 | 10.441 | 3.235 | 0 | 22:59 |
| slow | 4.5 | 11.213 | 3.032 | 0 | 23:04 |
| fast | 4.5 | 10.413 | 3.401 | 0 | 22:59 |

Every one of the 18 relock cases took 4.5 cycles at each corner. Cold start and bandwidth kept the
figures of the runs in section 1. The logic bench met rows logic_bench and logic_reset
(`signoff sim signoff/fretick.toml logic`, 22:59 UTC). The model takes one restart error for every
code, so a relock far from the search's code, where the replica's error moves by about ±33 ps,
is not covered here (design note on the restart code lost in the model's dither gate). The second
table of section 3 shows the fix up to 20 ps of replica error at typ and fast and 10 ps at slow.
