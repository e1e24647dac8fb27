<!-- ---------------------------------------------------------------------------
dco_bias_tempco.md    bias resistor whose tempco swamped the ring at the crossings
---------------------------------------------------------------------------- -->
# Bias resistor whose tempco swamped the ring at the crossings

## 1. Failure

With the beta multiplier of dco_bias set by an rhigh resistor, the ring at c = 8, f = 32 ran at
934 MHz at typ, 924 MHz at fast and 792 MHz at slow (scratch deck, schematic). At the crossings
of the specification's ranges it ran at 367 MHz at slow and cold (ss, 1.14 V, -40 C) and at
1093 MHz at fast and hot at low supply (ff, 1.14 V, 105 C), a spread of 2.98. Band 15 at f = 0
reached only 487 MHz at slow and cold, and band 0 at f = 63 stayed at 688 MHz at fast and hot.

## 2. Cause

rhigh has a temperature coefficient of -2300 ppm/K. The bias current goes as 1/(mu R^2), so
from -40 to 105 C at tt it rose from 0.77 to 2.14 mA. At the slow and fast corners this cancels
the process, because slow is hot and fast is cold, so the three corners looked well tracked. At
the crossings process and temperature add.

## 3. Fix

XR1 is now an rppd resistor (+170 ppm/K), 8 um by 5.5 um, which keeps vbn and vbp at typ within
6 mV of their former levels. The tt bias current now rises from 0.99 to 1.70 mA over the range.
The same scratch deck gave 949, 952 and 781 MHz at typ, fast and slow, and 538 and 1053 MHz at
the two crossings, a spread of 1.96. Band 15 at f = 0 now reaches 709 MHz at slow and cold, and
band 0 at f = 63 comes down to 663 MHz at fast and hot.

## 4. Still open

Both crossings still miss the specification's range (at least 960 MHz and at most 640 MHz). At
slow and cold the legs run near threshold, with vbn at 0.50 V and vbp 0.67 V below vdd, so a
constant-gm bias alone cannot hold the ring's speed there. The note "Leg bias that lost the
range at the crossings" closes both.
