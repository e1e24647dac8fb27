<!-- ---------------------------------------------------------------------------
bbpd_retime_cold.md    retiming edge at 2.95 ns when slow and cold
---------------------------------------------------------------------------- -->
# Retiming edge at 2.95 ns when slow and cold

## 1. Failure

The retiming clock came from a 50 kohm rhigh resistor and 30 fF of MIM capacitor. At the crossing
of slow transistors and slow passives with -40 C and 1.14 V (benches/blocks/bbpd_tb.sp, schematic)
the retiming edge came 2.95 ns after the reference rise, late settled at 3.27 ns, and every
decision of the sweep read as invalid at 3 ns. At the three sign-off corners the edge was at 1.34
to 2.07 ns.

## 2. Cause

The rhigh sheet resistance spreads by 25 % between the kit's resistor corners and moves by
-2300 ppm/K, so its slow corner and the cold end add to +44 % of the typical value.

## 3. Fix

The resistor is now 25 kohm of rppd, which spreads by 10 % and moves by 170 ppm/K, with 68 fF.
The retiming edge comes 1.67 ns after the rise at typ, 2.14 ns at slow, 1.31 ns at fast, 2.29 ns
slow and cold and 1.37 ns fast and hot at 1.14 V.
