<!-- ---------------------------------------------------------------------------
logic_tracking_kick.md    tracking kick too weak for the handover at fast
---------------------------------------------------------------------------- -->
# Tracking kick too weak for the handover at fast

## 1. Failure

The sign-off run of 2026-12-22 01:27 gave lock_cycles 41 at the fast corner, against 40 (loop
bench, settling run: behavioural DCO and divider fitted at fast, transistor receiver and
detector). Typ gave 19 and slow 23. The 4-cycle mean had reached -8 ps by cycle 18, then ran out
to -32 ps between cycles 26 and 30.

## 2. Cause

The intermediate gear ended at window 27 with the integral 4 LSB below its final value, which is
a drift of about 9 ps a window at Δ = 1.79 ps. A tracking kick of Kp 2 moves the phase by only
about 4.5 ps a window, so the phase ran away until the integral, at one LSB a window, had caught
up. The model sweep (Gear tuning note) has no such spread of the integral at the handover, and
did not show it.

## 3. Fix

The tracking kick is now Kp 4 (TRACK reset 0x0044), which holds a 4 LSB handover error. Ki stays
1 and M stays 1: Kp 3 with M = 2 gave lock at cycle 34 and Kp 4 with M = 2 at cycle 32 (loop
bench at fast, settling run, schematic). With Kp 4 the loop bench on the schematic
(`signoff sim`, 2026-12-22 01:54 to 02:04) gave lock_cycles 22 at typ, 20 at slow and 20 at fast,
fast_late_lock_cycles 29, 21 and 29, and cc_jitter_pp_ps 5.56 at fast. The model sweep
(`python3 model/tune/run_tune.py`) still gives its worst lock at cycle 29 over its 192 runs. The
tracking limit cycle is larger: at fast the 4-cycle mean stays within ±22.6 ps after lock.

## 4. Later change

The gear-tuning sweep over N of 16, 20 and 24 (Gear tuning, section 2) gave a locked 4-cycle mean of
16.2 ps at N = 24 with Kp 4, against the 12 ps budget, and 10.1 ps with Kp 3, so tracking now runs
at Kp 3 (TRACK reset 0x0043), with the narrow gear entered in mid swing. The loop bench was rerun
in scratch copies of the logic's branch whose loop bench lists the new RTL files (`signoff sim
signoff/fretick.toml loop --corner CORNER`, settling runs on the behavioural DCO fitted at the
corner, schematic). The table gives the lock cycles.

| Corner | Started | Settling run | Fast-and-late run |
|---|---|---|---|
| fast | 2026-12-22 05:24 | 23 | 27 |
| typ | 2026-12-22 06:08 | 22 | 29 |
| slow | 2026-12-22 06:28 | 20 | 21 |

The fast run had an earlier state of the branch, before the narrow gear was entered in mid swing.
Its transistor run had not finished when the bench's 50 minutes ran out on the shared machine, so
that run gave no transistor figure. The typ run finished at 06:55 with its transistor run (all six
blocks on transistors, ten cycles from the lock code): divided count 20 in every window, no
correction of the wrong sign, cycle-to-cycle 5.853 ps and analog power 3.103 mW, the figures of the
sign-off run of 2026-12-22 02:05 with Kp 4. The slow run finished at 07:14 with divided count 20 in
every window, no correction of the wrong sign and cycle-to-cycle 5.551 ps.
