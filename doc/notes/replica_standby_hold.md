<!-- ---------------------------------------------------------------------------
replica_standby_hold.md    restart replica left floating in standby
---------------------------------------------------------------------------- -->
# Restart replica left floating in standby

## 1. Failure

In standby the replica's ring1 was held by nothing, so the first ref_late after a wake came from
the bias waking and not from a reference rise (design review, finding M9). The standby bench's
wake run, on a copy of the project with the former replica, put the first ref_late rise 1.6 ns
after pd fell and 10.9 ns ahead of the restart rise, so the detector compared the first divided
rise with the restart rise's own ref_late and the wake residual read +24919 ps (`signoff sim
signoff/fretick.toml standby --corner typ` on that copy, started 2026-12-23 05:25 UTC, schematic).

## 2. Cause

The arm gate (a nand of the inverted reference and ref_late) stayed high in standby, because
ref_late never rose. Each reference rise then dropped hold, go rose and the cut switch opened onto
ring1_pull, whose legs were off with the bias. ring1 floated, and once the bias woke after pd fell
the copy fired on its own.

## 3. Fix

pd now holds arm low, an and-or-invert in place of the nand, so hold stays high, go low and ring1
held high through XMstop while pd = 1, as run = 0 holds the stopped DCO. The first ref_late after
a wake then comes from the restart rise. A weak keeper on hold, off while ref_clk is high, holds
the armed state between reference edges, so the copy has one operating point (design note on the
replica's operating point).

The same wake run first read a residual of −123.0 ps with the mended replica (same command, started
05:25 UTC). The bench had raised run 0.1 ns after the reference source's fall, while ref_clk was
still high at the DCO behind the receiver, so XMr2 and XMr3 pulled the DCO's hold node to 0.89 V
and its restart latency fell from about 912 to 779.3 ps (scratch copy of the bench's wake run,
05:38 UTC, schematic). The logic moves run only after ref_clk has fallen, so the bench now moves
pd and run 0.9 ns after the source's fall. The wake residual then read −8.1 ps at typ and −20.9 ps
at slow, with the first ref_late 1137.7 and 1596.5 ps after the restart rise (standby bench on a
configuration without the crossing rows, started 05:58 UTC, schematic, leg bias of 1/R parts).
