<!-- ---------------------------------------------------------------------------
bbpd_loop_edges.md    detector offset of 4 to 5 ps on the loop's edges
---------------------------------------------------------------------------- -->
# Detector offset of 4 to 5 ps on the loop's edges

## 1. Failure

In the loop bench's transistor run (schematic) the detector read an early divided edge of up to
3.7 ps at typ and 4.1 ps at slow as late. Its decisions flipped between -3.7 and -5.5 ps and between
-4.1 and -5.9 ps of measured phase error, against the plan's offset budget of 3 ps (Fretick
architecture, section 2). At slow two corrections went the wrong way against the measured phase
error. The detector's own bench had flipped within 1 ps of zero with its own edges.

## 2. Bench

The bench on the loop's edges (benches/blocks/bbpd_loop_tb.sp) drives the detector as the loop
deck does. ref_clk comes from the transistor receiver behind 50 ohm and the 1 pF pad, with the
DCO's restart gate as its other load. div_clk comes from the transistor divider at N = 20, clocked
by a copy of the DCO's output stage. late drives nothing, as at the co-simulation bridge. Each
decision is one transient at a 1 ps step, the flip is bisected with the latch holding each
decision, and the phase is read where each pin rises through vdd/2, as the loop bench reads it.
`python3 -m measure.detector LOG` reads the offset from the log. A decision takes about a minute,
a corner about 25 minutes.

It reproduced the loop's flip without the ring, the dither gate or the logic. The table gives
its runs on the present detector (schematic, `benches/blocks/corner_run.sh bbpd_loop ...`, both
started 2026-12-22 16:32 UTC). The offset is the mean of the flips after an early and a late
decision, which fell in the same bracket, 0.1 ps wide at typ and 0.2 ps at slow.

| Corner | Offset (ps) | 20-80 % edge ref_clk (ps) | 20-80 % edge div_clk (ps) | Run |
|---|---|---|---|---|
| plan | within ± 3 | | | |
| typ (tt, 1.2 V, 27 C, typ) | -3.79 | 37.5 | 52.0 | `tt 1.2 27 typ typ` |
| slow (ss, 1.14 V, 105 C, wcs) | -5.28 | 49.3 | 69.5 | `ss 1.14 105 wcs slow` |

The fast corner was not run on the present detector.

## 3. Cause

The detector's delay from a pin's vdd/2 crossing to its compared ramp grows with the pin's edge,
by about 0.2 ps for each ps of 20-80 % edge. In the loop the receiver drives ref_clk with a 37 ps
edge at typ and the divider's small output stage drives div_clk with a 52 ps one, so the divided
chain is late by about 4 ps. With div_clk 20 ps early at typ, the divided chain's first stage
switched 2.3 ps later after its pin than the reference chain's, and its compared ramp 4.1 ps later.
The detector's own bench loads ref_clk with 20 fF of wire and a clock pin and drives div_clk from a
kit inverter, and there the same detector flipped near -1 ps. With the model bench's detector
loads (20 fF and two clock pins on ref_clk, a kit inverter with 10 fF on div_clk) in place of the
loop's, the replay below gave +0.95 ps, with edges of 82.7 ps on ref_clk and 74.7 ps on div_clk.

These figures come from scratch decks, not kept, that replay the receiver's and the divider's
driver inputs, recorded in a run of this bench, into copies of their output stages and the
detector (schematic, typ, 2026-12-22 15:45 to 16:32 UTC). They reproduced the bench's flip within
0.8 ps.

The other candidates do not apply in these runs. The loop deck's supplies are ideal sources, so the
ring moves no supply of the detector. The loop bench reads the phase error at the same nets and
level as this bench. The divider's retiming is in the bench, and the detector's retiming clock
comes 1.2 ns or more after the rise, while the compared ramps arrive within 160 ps of it.

## 4. Changes tried

No change tried so far holds the offset within 3 ps on both sets of edges, so the detector is
unchanged. The table lists the changes to the first stage of both chains.

| First stage | On the loop's edges (ps) | With the block benches' loads (ps) | Run |
|---|---|---|---|
| present, 2 um nMOS, 0.5 um pMOS | -3.4 | +0.95 | scratch replay, typ |
| 0.5 um nMOS, 1.5 um pMOS, switching at vdd/2 | +0.48 (typ), +0.67 (slow) | +3.26 | this bench at 15:51 and 15:49, own bench at 16:15 |
| 5 um nMOS, 0.3 um pMOS, lighter second stage | -6.3 | | scratch replay, typ |
| 1 um nMOS, 3 um pMOS, lighter second stage | -4.3 | +1.3 | scratch replay, typ |
| 3 um nMOS, 0.3 um pMOS, lighter second stage | -4.75 | -1.3 | scratch replay, typ |

The stage switching at vdd/2 met the budget on the loop's edges only because its light input load
left the two pins' edges within 4 ps of each other. Its own bench gave +3.26 ps at typ (benches/
blocks/bbpd_tb.sp, 16:15 UTC, schematic), over the budget. An RC filter of about 100 ps ahead of
each chain moved the flip on the loop's edges beyond -12 ps (scratch replay, typ). Every change
kept the slope near 0.2 ps per ps or made it steeper.

## 5. Fix

The loop no longer drives the detector's reference pin from the receiver. Since the restart replica
was built, the loop deck joins ref_late to that pin, and the replica's output stage (2.4 um pMOS,
1.2 um nMOS, twice the divider's div_clk stage) drives it against about three times div_clk's load.
The bench above still drove the pin from the receiver, and it no longer named the divider's
reference and realign ports. It now drives the detector as the present loop deck does: ref_clk
from the receiver feeds the DCO's restart gate, the divider's reference inputs and the replica at
coarse 8 on its own bias, and the replica's ref_late reaches the detector's reference pin. The
replica's restart latch has no single operating point, so its armed state is set by an initial
condition. Without it the replica fired once from the operating point and the detector took a
decision before the timed one. Its edges and delays are read after 5 ns, and a run whose late
level was not read is rejected.

On these edges the two pins' 20-80 % edges lie within 1.5 ps of each other, and the detector's
offset is within the plan's 3 ps with the circuit unchanged. The table gives the runs
(`benches/blocks/corner_run.sh bbpd_loop ...`, schematic).

| Corner | Offset (ps) | Edge ref_late (ps) | Edge div_clk (ps) | Run |
|---|---|---|---|---|
| plan | within ± 3 | | | |
| typ (tt, 1.2 V, 27 C, typ) | +0.28, hysteresis 0 | 54.1 | 52.7 | `tt 1.2 27 typ typ`, 20:35 to 21:24 UTC |
| slow (ss, 1.14 V, 105 C, wcs) | +0.51, hysteresis 0.15 | 71.8 | 70.4 | `ss 1.14 105 wcs slow`, 21:51 to 22:40 UTC |
| fast (ff, 1.26 V, -40 C, bcs) | 0.00, hysteresis 0 | 39.6 | 39.1 | `ff 1.26 -40 bcs fast`, 21:28 to 22:17 UTC |

The chains' delays from pin to compared ramp differed by less than 0.7 ps at every corner.

## 6. Open

The divider's div_clk stage stays at 1.2 um and 0.6 um. The edges match only while div_clk carries
the detector alone. The logic's clock pin that div_clk is to reach (item narrow_gear_preset) would
slow its edge, and at about 0.2 ps for each ps of edge difference 15 ps of extra edge would move
the offset by 3 ps. Any load added to either pin must be matched on the other.
