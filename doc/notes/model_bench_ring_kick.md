<!-- ---------------------------------------------------------------------------
model_bench_ring_kick.md    model bench counted a kicked ring edge
---------------------------------------------------------------------------- -->
# Model bench counted a kicked ring edge as a cycle

## 1. Failure

In the model bench at fast_wcs (benches/model.py called as sign-off does, schematic, started
2026-12-23 11:26 UTC) the survey read band 4 at fine 0 as 1479.35 ps, and the bench with the
survey in two decks (started 11:18 UTC) read 1489.77 ps. The old reading sits off the trend of
the other bands (fine 0 over fine 56 is 0.9175 in band 4 against 0.9237 in band 3 and 0.9250 in
band 5). It moved lock_fine_n16 from 33 to 35 and relock from 4.5 to 5.5 cycles.

## 2. Cause

The fine code stepped from 63 to 0 while ring2 was rising. The bank's switching pulled ring2
from 0.634 V back to 0.490 V, below the 0.63 V threshold, and it crossed again 70 ps later.
The reader counted both crossings, so the one skipped period was the kick and the period read
held the code change. Which slots get hit depends on where the code steps fall against the
ring's phase, so any change of a deck's timing can move the error to another slot.

Read again from the CI run's waveforms (started 2026-12-23 07:08 UTC), the table below gives
every survey slot that such a kick cut short. The typ survey had none.

| Corner | Band, fine | Read (ps) | Without the kick (ps) |
|---|---|---|---|
| slow | 6, 0 | 1361.861 | 1366.583 |
| fast | 8, 0 | 978.698 | 978.847 |
| slow_bcs | 8, 0 | 1211.552 | 1220.994 |
| fast_wcs | 4, 0 | 1479.354 | 1489.768 |

## 3. Fix

A ring rise now counts only after ring2 has fallen below a quarter of the supply since the
last one counted. Read that way, the local and restart decks of every CI corner give the same
rises as before.
