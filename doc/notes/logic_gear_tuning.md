<!-- ---------------------------------------------------------------------------
logic_gear_tuning.md    gear values tuned in the real-number model
---------------------------------------------------------------------------- -->
# Gear tuning

## 1. Model

The gear values were tuned in a real-number testbench around the RTL itself (model/tune), run in
Icarus with a 1 fs time step. The DCO period is T = T_lock + (fine + dith − O_lock)·Δ, with
T_lock = 25 ns / N and the lock code O_lock = 32 + j/16 fine steps for fraction position j. The
dither gate is a 4-bit accumulator clocked by the DCO whose carry switches one fine step into the
next period. The divider counts N DCO edges, and its output stays high for N/2 of them. The
detector samples the divided clock at the rise of the reference and holds late from 3 ns after
it, and the logic takes it at the fall. The ring starts 1 ns after the first rise that follows run,
and the reference after the release is placed so that the first comparison sees the start phase
exactly.

The phase error is the divided edge less the reference edge, with cycles counted from 1 at the
first comparison. Lock is the first cycle from which the mean of that cycle and the three before
it stays within ±25 ps to the end of the 56-cycle run, so the first mean falls at cycle 4. A run
whose last mean is outside has no lock. The locked 4-cycle mean is the largest 4-cycle mean over
cycles 41 to 56, after the specification's 40 cycles. The cycle-to-cycle figures are taken over the
DCO periods of the last 16 reference cycles.

The sweep covers N of 16, 20 and 24, Δ of 1.5, 1.7 and 1.9 ps, start codes 32 and 31 integral LSB
(an even and an odd offset of about two fine steps) fast and slow, a start phase of 312 ps late and
early, and all 16 fraction positions, 1152 runs in all. Fraction positions 14, 15, 0, 1 and 2 put
the target within 2 LSB of a fine boundary. It is run by `python3 model/tune/run_tune.py` in about
40 s, and every figure below comes from that command (model). Its options --acquire, --leave,
--intermediate, --track and --narrow write a register before each run, --offset and --phase set
the start error, and --ndiv and --parities restrict the sweep.

## 2. Result with the reset values

The reset values are acquisition Kp 25 and Ki 2, left at the sign change that closes a run of 8
equal decisions or on 3 sign changes in 8 decisions. The intermediate gear runs at Kp 8 and Ki 2
for at least 8 windows and ends at the second decision of a run. Tracking runs at Kp 3, Ki 1 and
M = 1, and the narrow gear at Kp 1, Ki 1 and M = 2, entered in mid swing once a block of 16 windows
has found lock.
The first table gives the worst case of each pairing (run of 2026-12-22 15:04 UTC, with the lock
detector counting divided rises, which moves the entry to the narrow gear).

| Codes, edge | Worst lock (cycle) | First worst at Δ, fraction | Mean lock (cycle) | Worst period step (ps) | Step range (ps) | Locked 4-cycle mean (ps) |
|---|---|---|---|---|---|---|
| fast, early | 25 | 1.7 ps, 0 | 20.8 | 3.80 | 7.60 | 10.5 |
| fast, late | 30 | 1.5 ps, 0 | 26.7 | 3.80 | 7.60 | 10.1 |
| slow, early | 30 | 1.5 ps, 0 | 26.8 | 3.80 | 7.60 | 10.4 |
| slow, late | 27 | 1.7 ps, 0 | 20.8 | 3.80 | 7.60 | 9.6 |

The second table gives the same run by N and offset.

| N | Offset (LSB) | Worst lock (cycle) | Locked 4-cycle mean (ps) |
|---|---|---|---|
| 16 | 31 | 30 | 7.7 |
| 16 | 32 | 30 | 9.8 |
| 20 | 31 | 30 | 9.7 |
| 20 | 32 | 29 | 9.6 |
| 24 | 31 | 29 | 10.5 |
| 24 | 32 | 30 | 10.4 |

The worst lock is cycle 30, the target, against the specification's 40, and the worst locked
4-cycle mean is 10.53 ps against the 12 ps budget. The worst period step is 2Δ at Δ = 1.9 ps in an
ideal DCO. With tracking at Kp 4 the worst lock is unchanged and the locked mean rises to 16.2 ps
at N = 24, so tracking runs at Kp 3, which the lock margin allows in this model.

## 3. Relock gear and cold start

The relock gear and the band search were run in the sequence bench of the unit tests
(tests/cases/rtl_loop_tb.sv, a linear DCO with 9 % of fine range, a divider that counts from the
ring's first edge, and a detector that sees the reference through a replica of the restart path
with a set mismatch) by `python3 model/tune/run_relock.py` on 2026-12-22 at 15:05 UTC (model). It
covers N of 16, 20 and 24, lock codes at fine 15, 35 and 55, drift after standby of 0, ±360 and
±720 ppm (half a fine step is about 650 ppm) and restart mismatch of 0 and ±40 ps, 135 runs. With
the relock gear at Kp 8 and Ki 3, the worst relock counted from the wake write is 5 cycles, the
worst cold start to the lock output is 464 cycles, and the worst phase error at the first
comparison after the trim is 2.1 ps. The lock output waits for a block judged after the trim,
which took the cold start from 417 cycles (run of 05:40) to 464. An earlier sweep of the same bench, at N = 20 alone, with the
offset still on the codes up to the fall after the first decision, gave 11 to 23 cycles for every
relock gear from Kp 4 to 12 and Ki 1 to 3 (design note on the restart offset). The relock gear now
hands over to the intermediate gear rather than to tracking (design note on the relock gear's
hand-over), and the same sweep gave the same three figures (2026-12-22 22:59 UTC, model).

## 4. Sensitivity

Each row below changes one register from its reset value, with the sweep of section 2, run on
2026-12-22 at 05:40 UTC, before the lock detector counted divided rises (model).

| Change | Register value | Worst lock (cycle) | Locked 4-cycle mean (ps) |
|---|---|---|---|
| none | | 30 | 10.1 |
| acquisition Kp 24 | ACQUIRE 0x098 | 30 | 12.8 |
| acquisition Kp 26 | ACQUIRE 0x09A | 35 | 15.3 |
| acquisition Kp 28 | ACQUIRE 0x09C | 38 | 9.6 |
| acquisition Kp 32 | ACQUIRE 0x0A0 | 52 | 47.9 |
| leave run 5 | LEAVE 0x385 | 30 | 10.1 |
| leave run 12 | LEAVE 0x38C | 30 | 10.1 |
| run rule off | LEAVE 0x380 | 37 | 18.5 |
| plain schedule, first sign change | LEAVE 0x120 | none | 10.1 |
| intermediate length 6 | INTERMEDIATE 0x688 | 34 | 10.1 |
| intermediate length 10 | INTERMEDIATE 0xA88 | 37 | 14.1 |
| intermediate Kp 6 | INTERMEDIATE 0x886 | 36 | 10.1 |
| tracking Kp 4 | TRACK 0x044 | 30 | 16.2 |
| tracking Kp 2 | TRACK 0x042 | 32 | 16.1 |
| tracking Kp 3, M = 2 | TRACK 0x143 | 32 | 7.2 |
| narrow M = 4 | NARROW 0x241 | 30 | 12.9 |
| narrow M = 1 | NARROW 0x041 | 30 | 10.1 |

The rows were run one after another from 2026-12-22 05:43 to 05:58. The plain schedule, which leaves
acquisition at the first sign change, has no lock within 56 cycles in the pairings where the start
phase and the frequency error point the same way (design note on the first crossing), and its
locked mean covers only the runs that locked. The result is flat in the run length, and it rises quickly
with a larger acquisition kick or a changed intermediate gear. The narrow gear is entered late in
most runs, so its values move the locked mean little within 56 cycles, and M = 4 moves it past the
budget.

## 5. Limits of the model

The DCO is linear in its code with one Δ, the dither cell is exactly one fine step, and nothing in
the loop is noisy. The detector has no offset or aperture and the divider no delay. These figures
come from the model and do not replace the lock rows on transistors.
