<!-- ---------------------------------------------------------------------------
dither_fine_retime.md    fine bits retimed in the dither gate
---------------------------------------------------------------------------- -->
# Fine bits retimed in the dither gate

## 1. Failure

The fine bits reached the DCO's bank straight from the logic's buffers. With bit 5 100 ps late,
the carry from 31 to 32 left part of the bank's load out for a fraction of a period (review case
C5, finding L2 of the design review). A register clocked by osc on the bare code bus would have
taken a half-changed code at some N and corner, since the bus moves at a phase of the ring set by
N and the corner (finding V5).

## 2. Cause

The code bus changes at a fall of ref_clk, which has no fixed phase against osc, and its bits
arrive up to about 100 ps apart through their buffers.

## 3. Fix

The dither gate now holds the DCO's code register. Two TSPC flops on the osc rise take the
logic's load toggle into the osc domain. In the osc low phase after they differ, pass-gate latches
take fine_in and frac, and at the next osc rise clocked output stages drive f0 to f5 to the bank,
on the edge at which the accumulator moves dith. The bus has then been settled for at least half
an osc cycle. While run is low, and until the first osc rise after it rises, latches and output
stages stay open, so f follows fine_in and a restart uses the present code.

Two first versions failed in scratch decks of the gate alone, with osc from an inverter of the
DCO's output stage size and the bank's code inverters as loads (schematic). In the first, each
latch was opened while osc was high behind a gate of the toggle, and a weak keeper held the store.
The pass gates of bits 0 and 1 lost to their keepers at typ, and at ss, 1.14 V, -40 °C the bits
settled 300 to 370 ps after the osc rise, since five stages and two heavily loaded window nets
lay between osc and f. In the second, the latch window was taken from the code clock's slow rise,
and the store of bit 5 had not risen when the output stage sampled it. The present gate opens its
window from clock_bar, and only the output stage's enables lie on the timed path. Their pmos turns
on one stage ahead of their nmos, so it is the weaker, and the data devices are twice as wide as
the enables. The gate has 289 devices, 137 more than before.

## 4. Figures

The table gives the fine code carry through the gate from `signoff sim signoff/fretick.toml
fine_retime --corner typ` (2026-12-22 06:28 to 06:45, schematic, DCO, dither gate, divider and
clock buffer on transistors, 200 steps a DCO cycle). The code steps 31, 32, 31, 32 at three
reference falls with bit 5 100 ps late, and fine_glitch_lsb is the largest excess of a ring period
over the range of the two codes' steady periods, in fine steps. code_latency counts the osc rises
from the load toggle at the gate's pin to the one that moves f.

| N | Coarse | Frequency | Fine step | fine_glitch_lsb | f skew | code_latency |
|---|---|---|---|---|---|---|
| 16 | 1 | 671.4 MHz | 2.28 ps | 0.038 | 7.0 ps | 2 |
| 20 | 5 | 833.7 MHz | 1.75 ps | 0.112 | 6.8 ps | 2 |
| 24 | 9 | 986.2 MHz | 1.42 ps | 0.237 | 6.8 ps | 2 |

Every period across a change lies between those of the two codes. The excess at N = 20 and 24
comes from the periods in the nanosecond before the first change, 12.5 ns after the restart,
which still creep by 0.2 to 0.35 ps. The run at slow (`--corner slow`, 2026-12-22 07:07 to
07:22, the same bench with 6 settling cycles in place of 10 for the steady periods, since band 1
runs near 550 MHz there) gave the figures below.

| N | Coarse | Frequency | Fine step | fine_glitch_lsb | f skew | code_latency |
|---|---|---|---|---|---|---|
| 16 | 1 | 552.6 MHz | 2.58 ps | 0.027 | 9.1 ps | 2 |
| 20 | 5 | 686.4 MHz | 1.99 ps | 0.035 | 9.0 ps | 2 |
| 24 | 9 | 811.9 MHz | 1.62 ps | 0.192 | 8.9 ps | 2 |

The run at fast (`--corner fast`, 07:10 to 07:25, the same bench) gave these.

| N | Coarse | Frequency | Fine step | fine_glitch_lsb | f skew | code_latency |
|---|---|---|---|---|---|---|
| 16 | 1 | 662.1 MHz | 2.24 ps | 0.062 | 7.0 ps | 2 |
| 20 | 5 | 831.0 MHz | 1.70 ps | 0.148 | 6.9 ps | 2 |
| 24 | 9 | 992.2 MHz | 1.37 ps | 0.540 | 6.7 ps | 2 |

At fast the period still rises by about 0.7 ps in the nanosecond before the first change, which
sets the 0.54. The run never reached codes beyond 31 and 32 at a change at any corner.

The gate has since latched frac bits 2 and 3 and the fine bits one cycle later, so f moves on the
third osc rise after the load toggle (design note on the dither carry at a code change), which
gives its figures on the present gate.
