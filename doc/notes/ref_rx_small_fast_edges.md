<!-- ---------------------------------------------------------------------------
ref_rx_small_fast_edges.md    receiver delay on 0.6 V pp fast edges
---------------------------------------------------------------------------- -->
# Receiver delay on 0.6 V peak-to-peak fast edges

## 1. Failure

The plan's receiver budget is a delay of at most 300 ps on 100 ps edges and 1.5 ns on 2 ns edges,
for rail-to-rail inputs and for 0.6 V peak to peak about vdd/2. The receiver bench had no case of
0.6 V on fast edges until now. With that case added (125 ps ramps, 100 ps from 10 to 90 %), the
bench gives 437 ps at ss, 1.14 V, -40 C with wcs passives (410 ps with bcs), 399 ps at slow and
364 ps at slow with bcs passives, against 276 ps at typ (`benches/blocks/corner_run.sh ref_rx ...`,
runs started 2026-12-23 04:56 to 05:08 UTC, schematic, Crossings of the corners, section 3.1).
Every other delay meets the budget.

## 2. Cause

An input of 0.6 V peak to peak about vdd/2 gives the input stack at most 0.87 V of gate drive at
1.14 V, about 0.3 V above the threshold voltage of slow cold devices, and the input must still
pass the lower threshold, 120 mV below vdd/2 there. A saved waveform of the falling case at ss,
1.14 V, -40 C (scratch copy of the bench, run 04:52 UTC, schematic) splits the 437 ps into about
100 ps for the pad to pass the threshold and p1 to rise, 200 ps for the Schmitt node to rise
from -0.09 V (pulled below ground through the input devices' gate-drain capacitance) to vdd/2
through the two stacked pMOS devices, and 135 ps in the output inverter, which the slowly rising
node drives. The Schmitt node is loaded mostly by its own stack and feedback devices, so a wider
stack barely speeds it.

## 3. Attempts

Each attempt was a scratch copy of the receiver with the bench at ss, 1.14 V, -40 C and wcs
passives, schematic, 2026-12-23. The table gives the delay on 0.6 V fast edges, the worse of the
two directions.

| Attempt | Sizes | Delay (ps) | Run ended (UTC) |
|---|---|---|---|
| present receiver | stack 2 and 4 um, feedback 0.3 of it, output 1.5 and 3 um | 437 | 04:48 |
| 1 | stack and feedback twice as wide | 386 | 04:48 |
| 2 | stack and feedback three times, output twice as wide | 369 | 04:51 |
| 3 | stack and feedback four times, output three times as wide | 404 | 04:55 |
| 4 | stack and feedback three times, output through three inverters of 0.5, 1.5 and 4.5 um | 461 | 04:56 |

The best attempt leaves 369 ps against 300 ps, so the receiver is unchanged. Meeting the budget on
0.6 V fast edges needs a faster stage than a self-loaded Schmitt node at 0.87 V of drive, or a
hysteresis that spreads less than 123 to 241 mV over the ranges, so that the input passes the
threshold by more when slow and cold. The miss stands in the pending list.
