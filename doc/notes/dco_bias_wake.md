<!-- ---------------------------------------------------------------------------
dco_bias_wake.md    leg bias that woke too slowly from power-down
---------------------------------------------------------------------------- -->
# Leg bias that woke too slowly from power-down

## 1. Failure

With pd added to dco_bias, the bias must settle within 1 % in under half a reference cycle
(12.5 ns) after pd falls, because wake releases pd and run on the same fall and the ring restarts
at the next rise (design review, finding V3). The standby bench (benches/standby.sp, schematic,
`signoff sim signoff/fretick.toml standby --corner CORNER`, 2026-12-22 05:53 to 06:03 UTC) gives
the figures below, with pd grounding vbn and lifting vbp to vdd in standby. The last row ran at
06:50 with `--corner fast --at temp=105 --at vdd=1.14`, on a copy of the configuration without
the crossing rows.

| Corner | standby_current_ua | bias_wake_ns |
|---|---|---|
| typ  | 11.46 | 19.13 |
| slow | 11.45 | 23.02 |
| fast | 12.49 | 17.05 |
| ff, 1.14 V, 105 °C | 18.29 | 20.22 |

The standby current meets its 20 µA, with least margin at ff, 1.14 V, 105 °C, where the DCO alone
leaks 6.0 µA. At typ the detector draws 8.8 µA and the receiver 2.6 µA, both clocked by the
running reference, and the DCO 0.1 µA (scratch decks with a supply for each block, schematic).
XMr3 of the DCO opens the restart pull-down while run is low, where XMr1 and XMr2 drew about
10 µA in the high half of each reference cycle by the comment of the earlier netlist (not
simulated here).

## 2. Cause

A first start-up pulled vbp low while vbn sat below its threshold. It took 4 ns to move vbp, whose
line carries the gates of XM3, XM4 and every p enable, and then overshot the leg current twofold.
At fast it also raised the running n leg current by 4.6 % (40.6 against 38.8 µA in a probe unit),
so its pull-down never turned fully off. XM10 now drives vbn directly, and the current reaches
80 % within 2 ns at typ. The rest of the settling is the slow mode of the beta multiplier itself.
Its 1 um devices put about 3.7 pF on vbn and 3.6 pF on vbp, and its positive loop slows their
poles, so the last 30 % decays with a time constant near 5 ns at typ (scratch deck of the DCO
alone, ring stopped, schematic). At slow the start leaves the current at 37 % after 2 ns and the
decay is slower still. A pull on vbp beside XM10, 2 um wide, brought the scratch deck to 16.5 ns
at typ and 19.7 ns at slow, so no start-up alone reaches 12.5 ns while the slow mode stays.

Holding the lines at their running levels in standby, with the core's drains switched off,
was not built. It would wake quickly after a short standby only. By an estimate, not a
simulation, off switches that leak a few nanoamperes at ff and 105 °C into lines of a few
picofarads move the leg current by 1 % within a few microseconds.

## 3. Still open

The wake needs a core several times faster, with devices at the legs' length and a smaller gate
area on the lines, which the flat-current bias of the note "Flat leg current that widened the
ring's corner spread" needs as well. A scratch core with every device at half the length and
half the width woke in 11.9 ns at typ and 12.3 ns at slow, but its leg current rose by 43 % at
typ (70.9 against 49.6 µA in a probe unit), which would move the ring's range at every corner.
The row bias_wake stays on the pending list.
