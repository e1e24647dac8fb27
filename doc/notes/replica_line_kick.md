<!-- ---------------------------------------------------------------------------
replica_line_kick.md    restart replica sped up by its own bias kicks
---------------------------------------------------------------------------- -->
# Restart replica sped up by its own bias kicks

## 1. Failure

The replica bench's worst restart residual over fine 1, 32 and 62 at N = 16, 20 and 24 was 61.3 ps
at fast_wcs (N = 16, fine 1, coarse 3), against ±50 ps, with −12.5, −32.5, 36.3 and −32.2 ps at
typ, slow, fast and slow_bcs (replica bench, CI run started 2026-12-23 07:08 UTC, schematic). The
residual leaned positive at the fast corners and negative at the slow ones. This note records the
second and third attempts; the first was the redesign onto the DCO's bias lines with the fine
bank copy (notes on the replica's fine code, operating point and standby hold).

## 2. Cause

The residual is the restart path less the replica (restart latency plus divider delay less the
replica's delay) plus the first periods after the restart less N settled periods. The periods of
that CI run's waveforms show that the second part is the first period alone: from the second
period on, each lies within 3 ps of the settled one at every point of typ and fast_wcs.

Edge by edge, the DCO's restart and the replica's second firing were read in scratch copies of
that run's decks, ended at 28.5 ns, with the nodes of both saved (schematic). The table below
gives, for each edge, the DCO's and divider's delay less the replica's, in ps.

| Corner, point            | hold  | go    | ring1 | ring2 | tap  | osc   | clock | retime | out  | sum   |
|--------------------------|-------|-------|-------|-------|------|-------|-------|--------|------|-------|
| fast_wcs, N 16, c 3, f 1 | −22.1 | −11.2 | +6.0  | +39.3 | +0.7 | +8.5  | +6.1  | +8.9   | −1.0 | +35.2 |
| fast_wcs, N 24, c 14, f 62 | −22.1 | −11.0 | +5.9 | +22.7 | +2.5 | +8.2  | +6.7  | +8.9   | −1.0 | +20.6 |
| slow, N 16, c 3, f 1     | −42.1 | −21.8 | −9.4  | +0.2  | −3.1 | +13.2 | +13.6 | +15.4  | +1.1 | −33.1 |
| slow, N 24, c 14, f 32   | −42.1 | −21.6 | −6.7  | −3.1  | −1.4 | +12.6 | +14.8 | +13.9  | +0.2 | −33.5 |

(scratch runs started 2026-12-23 11:12 UTC at fast_wcs and 11:14 UTC at slow.) The gates outside the
ring scale with process alike in both paths. The ring copy does not: at slow its ring1 and ring2
track the DCO's within 10 ps, at fast_wcs its ring2 rises 23 to 39 ps early. At coarse 3 the
replica's second firing was also 14 ps faster on ring2 than its first, which starts from the
operating point with the DCO stopped.

The DCO's lines carry the enables of three full stages, of which one switches at a time. The
replica's lines (rbn, rbp of the bias core) carry the enables of half a stage, with a few fF of
wire, so the drains of those enables kick their own gate lines by a large share of their swing
at each firing. Where the legs run near threshold (ff, −40 °C, with the wcs resistors setting a
low bias current, vbp 0.69 V and vbn 0.42 V at 1.26 V) the kick raises the leg current most, and
the copy's ring runs early. At slow, with more overdrive, it does not. With 2 pF added on rbn and
rbp in the deck, the copy's ring1 and ring2 at fast_wcs, N = 24, coarse 14 came within 1 ps of
the DCO's (113.3 and 203.5 ps against 112.4 and 202.8 ps), and at slow, N = 16, coarse 3 the
replica moved by 4.0 ps (scratch runs started 11:16 and 11:18 UTC). rbp then dipped by 3.3 mV at the
second firing.

The same kick reached the DCO through the bias core: with the capacitors on the replica's lines
alone, the DCO's first period at fast_wcs, N = 16, coarse 3 fell from 1608.0 to 1589.0 ps (the
settled period 1582.2 ps in both) and its ring2 rise from 290.3 to 279.9 ps. The first period's
excess at that point, +26 ps in the CI run, was thus the replica's doing, not the DCO's. At coarse
14 the DCO's first period stayed 27.7 ps short of the settled one with or without the capacitors,
which is the DCO's own restart and which the replica does not copy.

## 3. Second attempt: a capacitor on each bias line

A 0.6 pF MIM capacitor holds bias_n to vss and bias_p to vdd inside the replica. In the scratch
deck at fast_wcs, N = 16, coarse 3, fine 1, 0.6 pF gave a replica delay of 1010.2 ps against
1024.5 ps with 2 pF and 958.0 ps without (scratch run of 11:18 UTC), and the DCO's restart was the
same as with 2 pF.

The replica bench with the capacitors, called as sign-off calls it on the worktree's blocks, gave
a worst residual of −37.6 ps at fast_wcs (N = 24, fine 62, coarse 14; −5.2 to −37.6 ps over the
nine points, started 2026-12-23 11:21 UTC) and −33.9 ps at slow (N = 24, fine 32, coarse 14;
0.0 to −33.9 ps, started 11:29 UTC), from the schematics. At fast_wcs the restart path less the
replica now runs from −27.4 ps at coarse 3 to −7.0 ps at coarse 14 (spread 23.6 ps, against 22.2
ps before), and the first periods' part from +6.6 to −30.6 ps: the copy is still slower than the
DCO at the low bands, by 15.6 ps on ring1 at coarse 3 in the scratch run with 2 pF, and the DCO's
first period at the high bands runs short. Both lean the same way, so the residual spans 32.4 ps
there, centred near −21 ps.

The table below gives the bench at all five corners with the capacitors (replica bench called as
sign-off calls it, one corner at a time, schematic; start times 2026-12-23 UTC).

| Corner   | Started | Worst residual, ps | Point (N, fine, coarse) | Range over nine points, ps | Before, ps |
|----------|---------|--------------------|-------------------------|----------------------------|------------|
| typ      | 11:43   | +33.3              | 16, 1, 0                | −13.3 to +33.3             | −12.5      |
| slow     | 11:29   | −33.9              | 24, 32, 14              | −33.9 to 0.0               | −32.5      |
| fast     | 12:20   | +37.5              | 16, 32, 0               | −19.4 to +37.5             | +36.3      |
| slow_bcs | 12:29   | −33.1              | 24, 62, 14              | −33.1 to −22.1             | −32.2      |
| fast_wcs | 11:21   | −37.6              | 24, 62, 14              | −37.6 to −5.2              | +61.3      |

## 4. Still open

At typ the DCO's first period after the restart rose with the capacitors at some points: by
23.7 ps at N = 16, coarse 0, fine 1 (44.8 against 21.1 ps over the settled period) and by 12.9 to
14.1 ps at N = 20, fine 1 and 32, while the points at fine 62 kept theirs within 0.3 ps (typ run
above against the CI run's waveforms). That puts the typ worst at +33.3 ps where it was −12.5 ps.
The cause was not found in this session; the replica's lines, now slower to follow the bias core
at the firing that coincides with the restart, and their coupling into the DCO's lines through
the core are the first suspect. A third attempt was not made: every corner holds ±50 ps with
12.4 ps or more to spare, and the remaining spread is the DCO's first period, which the replica
does not copy.
