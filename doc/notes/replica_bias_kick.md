<!-- ---------------------------------------------------------------------------
replica_bias_kick.md    restart replica kicking the DCO's bias lines
---------------------------------------------------------------------------- -->
# Restart replica kicking the DCO's bias lines

## 1. Failure

With the restart replica's ring copy on the DCO's own bias lines (joined by their internal names,
because the dco has no bias ports), the standby bench at typ gave a standby current of 24.6 µA
against 20 µA and a bias wake of 113.3 ns (`signoff sim signoff/fretick.toml standby --corner
typ`, started 2026-12-22 15:59 UTC, schematic). After the wake the leg probes moved by up to 1.5 %
for about a nanosecond at every reference edge.

## 2. Cause

The copy fires once a reference cycle, and the drains of its enable devices kick vbn and vbp
through their overlap capacitance, by about 1 mV at each edge. The 1 % wake criterion caught those
kicks, which would also move the ring's period at each reference edge. In standby the copy's ring2
floated near 0.58 V with the bias off, and its output stage drew the extra current.

## 3. Fix

pd now holds the copy's ring2 low, which brought the standby current to 12.2 µA (same bench, run
16:05 UTC). A 25 kΩ and 340 fF filter on each bias line removed the kicks but slowed the bias wake
to 44.4 ns (same run), because the DCO's bias then charged the filter. The replica now has a bias
of its own, an instance of dco_bias on pd, which tracks the DCO's over process, temperature and
supply and leaves the DCO's lines alone. It costs the bias current once more, about 1.3 mA at
typ. With it the standby bench gave 12.3 µA and a bias wake of 19.2 ns at typ, the DCO's own as
before the replica (same bench, started 16:16 UTC). The dco then needs no bias ports for the
replica.

At fast the same bench then gave 24.2 µA (started 16:27 UTC). The copy never fires in standby, so
go stays high and the retime node floated into the ref_late driver. pd now also holds retime high,
and the bench gave 4.6 µA at fast with a bias wake of 17.1 ns (started 16:29 UTC).

In the loop bench at typ the cycle-to-cycle figure was 6.898 ps with the replica on the DCO's bias
lines (started 15:45 UTC) and 5.841 ps with its own bias (started 16:25 UTC), against 5.87 ps
before the replica. The analog power rose from 3.109 to 4.645 mW (same runs, schematic).
