<!-- ---------------------------------------------------------------------------
logic_gear_tuning.md    gear values tuned in the real-number model
---------------------------------------------------------------------------- -->
# Gear tuning

## 1. Model

The gear values were tuned in a real-number testbench around the RTL itself (model/tune), run in
Icarus with a 1 fs time step. The DCO period is T = T_lock + (fine + dith − O_lock)·Δ, with
T_lock = 1.25 ns and the lock code O_lock = 32 + j/16 fine steps for fraction position j. The
dither gate is a 4-bit accumulator clocked by the DCO whose carry switches one fine step into the
next period. The divider counts N = 20 DCO edges, and its output stays high for N/2 of them. The
detector samples the divided clock at the rise of the reference and holds late from 3 ns after
it, and the logic takes it at the fall. The ring starts 1 ns after the first rise that
follows run, and the reference after the release is placed so that the first comparison sees the
start phase exactly.

The phase error is the divided edge less the reference edge, with cycles counted from 1 at the
first comparison. Lock is the first cycle from which the mean of that cycle and the three before
it stays within ±25 ps to the end of the 56-cycle run, so the first mean falls at cycle 4. A run
whose last mean is outside has no lock. The cycle-to-cycle figures are taken over the DCO periods
of the last 16 reference cycles: the largest step between successive periods, and the largest less
the smallest step. The tail figure is the largest 4-cycle mean over the last 16 cycles.

The sweep covers Δ of 1.5, 1.7 and 1.9 ps, start codes 32 integral LSB (two fine steps) fast and
slow, a start phase of 312 ps late and early, and all 16 fraction positions, 192 runs in all. It is
run by `python3 model/tune/run_tune.py` in about 5 s, and every figure below comes from that
command (model). Its options --acquire, --leave, --intermediate and --track write a register
before each run, and --offset and --phase set the start error.

## 2. Result with the reset values

The tuned values are acquisition Kp 25 and Ki 2, left at the sign change that closes a run of 8
equal decisions or on 3 sign changes in 8 decisions; the intermediate gear Kp 8 and Ki 2 for at
least 8 windows, ended at the second decision of a run; tracking Kp 2, Ki 1 and M = 1. They were the
reset values of the registers until the tracking kick became Kp 4 (design note on the tracking
kick). The table gives the worst case of each pairing with tracking Kp 2.

| Codes, edge | Worst lock (cycle) | First worst at Δ, fraction | Mean lock (cycle) | Worst period step (ps) | Step range (ps) | Tail 4-cycle mean (ps) |
|---|---|---|---|---|---|---|
| fast, early | 22 | 1.9 ps, 0 | 20.3 | 3.80 | 6.80 | 8.6 |
| fast, late | 28 | 1.5 ps, 0 | 26.2 | 3.80 | 7.60 | 6.8 |
| slow, early | 29 | 1.9 ps, 0 | 25.3 | 3.80 | 6.80 | 16.1 |
| slow, late | 26 | 1.9 ps, 2 | 21.2 | 3.80 | 7.60 | 10.7 |

The worst lock is cycle 29 against the target of 30, so the margin is one cycle. The worst period
step is 2Δ at Δ = 1.9 ps, and the step range reaches 7.6 ps in an ideal DCO, close to the 8 ps of
the specification's cycle-to-cycle row. The tail mean of 16.1 ps exceeds the 12 ps that the
architecture budgets for tracking. It comes from the slowest runs, which are still settling in
the last 16 cycles, and it is not the tracking limit cycle.

## 3. Plain schedule

Leaving acquisition at the first sign change (LEAVE = 0x120, run rule off, one change in two
decisions) was run with all other values at reset. The table shows the result.

| Codes, edge | Worst lock (cycle) | Runs without lock |
|---|---|---|
| fast, early | 22 | 0 of 48 |
| fast, late | none | 48 of 48 |
| slow, early | none | 48 of 48 |
| slow, late | 26 | 0 of 48 |

In both pairings where the start phase and the frequency error point the same way, the first
crossing comes after three or four windows with the integral moved the wrong way, and the phase
runs away by more than 600 ps (tail mean).

## 4. Sensitivity

Each row below changes one register from its reset value, with the sweep of section 2.

| Change | Register value | Worst lock (cycle) |
|---|---|---|
| none | | 29 |
| acquisition Kp 24 | ACQUIRE 0x098 | 29 |
| acquisition Kp 26 | ACQUIRE 0x09A | 30 |
| acquisition Kp 28 | ACQUIRE 0x09C | 31 |
| acquisition Kp 32 | ACQUIRE 0x0A0 | 44 |
| leave run 5 | LEAVE 0x385 | 29 |
| leave run 12 | LEAVE 0x38C | 29 |
| run rule off | LEAVE 0x380 | 32 |
| intermediate length 6 | INTERMEDIATE 0x688 | 29 |
| intermediate length 10 | INTERMEDIATE 0xA88 | 29 |
| intermediate Kp 6 | INTERMEDIATE 0x886 | 29 |
| tracking M = 2 | TRACK 0x142 | 35 |
| tracking Kp 1 | TRACK 0x041 | 52 |

The result is flat in the run length and the intermediate gear, and it rises quickly with a
larger acquisition kick, which leaves a larger drift to the intermediate gear at the end of the
long run. Tracking at M = 2 settles more slowly but holds a tail mean of at most 12.2 ps.

## 5. Starts outside the sweep

The same reset values were run from other start errors. The table gives the worst lock.

| Start | Worst lock (cycle) |
|---|---|
| codes 16 LSB off, 312 ps | 26 |
| codes 24 LSB off, 312 ps | 29 |
| codes 40 LSB off, 312 ps | 40 |
| codes 32 LSB off, 150 ps | 27 |
| codes 32 LSB off, 0 ps | 23 |

The integral moves at most 2 LSB a window in acquisition, so a start further off than two fine
steps locks later in proportion.

## 6. Limits of the model

The DCO is linear in its code with one Δ, the dither cell is exactly one fine step, and nothing in
the loop is noisy. The detector has no offset or aperture, the divider no delay, and N is 20 only.
These figures come from the model and do not replace the lock rows on transistors.
