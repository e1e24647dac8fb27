<!-- ---------------------------------------------------------------------------
dco_floating_bank.md    fine bits whose off state depended on their past
---------------------------------------------------------------------------- -->
# Fine bits whose off state depended on their past

## 1. Failure

With each fine bit switched by a single n-type device to ground, the stepped sweep
(benches/dco.py at slow, c = 8) gave steps that repeated a pattern of about 1.9, 0.7, 1.5 and
2.5 ps every four codes, and a fine DNL of 2.4 LSB. Within each code the period was steady to
0.3 ps.

## 2. Cause

A bit that is off leaves its channel node floating. The node swung from -0.003 to 0.595 V when
it had never been on, but after a turn-off it swung from -0.22 to 0.47 V, or from -0.09 to
0.54 V, by the charge trapped at the moment the switch opened. The residual capacitance of an off
bit, and so the step of every code that turns a bit off, depended on that charge.

## 3. Fix

Each bit's channel node is now driven by an inverter from its code (XMs and XMu), to ground when
the bit is on and to vdd when it is off, where the channel never inverts. The dither cell has
the same pair.
The bank has since become p-type capacitors driven the same way from their code (design note on
the fine step's corner spread); the driven channel node was kept.
