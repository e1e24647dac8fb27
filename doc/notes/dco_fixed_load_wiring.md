<!-- ---------------------------------------------------------------------------
dco_fixed_load_wiring.md    fixed load capacitor wired with its gate to ground
---------------------------------------------------------------------------- -->
# Fixed load capacitor wired with its gate to ground

## 1. Failure

Raising the fixed load of each ring node from 6 to 14 um of MOS capacitor width lowered the
frequency at c = 0, f = 0 (typ) by only 8 %, where about 40 % was expected.

## 2. Cause

The load devices had their drain on the ring node and their gate on ground, so the node saw a
drain junction and an overlap, not a gate. An AC check of the same device gave 150 to 180 fF
above 0.4 V with the gate on the node and a few femtofarads the other way.

## 3. Fix

The fixed loads (XMx1 to XMx3) now have their gate on the ring node and source, drain and body on
ground.
