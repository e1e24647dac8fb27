<!-- ---------------------------------------------------------------------------
dco_output_duty.md    output duty moved by the new fine bank and clock loads
---------------------------------------------------------------------------- -->
# Output duty moved by the new fine bank and clock loads

## 1. Failure

After the fine bank became p-type capacitors and the divider and dither gate took osc through
their own clock stages, the sign-off run of 2026-12-22 01:27 (duty bench, schematic) gave
duty_pct 45.99 % at typ, 45.47 % at slow and 48.13 % at fast, and 44.79 to 46.72 % over the 20
mismatch samples at typ, against 46 to 54 %. Before these changes the typ figure was 47.88 %.

## 2. Cause

The first output inverter (XMo1, XMo2) reads ring2, whose rise and fall are slow and unequal in
a starved ring, so the osc duty is ring2's duty at that inverter's threshold. A pmos twice the
nmos put the threshold near vdd/2, where ring2 is high for less than half the period once its
load changed. The clock driver then passes this duty to clk_out.

## 3. Fix

The first output inverter's threshold was lowered by its ratio: pmos 1.65 µm and nmos 1.2 µm in
place of 2 µm and 1 µm, which leaves ring2's load nearly the same. Duty bench on the schematic,
one run a corner (signoff sim, 2026-12-22 01:50): 49.01 % at typ (mismatch 47.93 to 49.72 %),
48.62 % at slow (mismatch 47.48 to 49.40 %), 50.94 % at fast (mismatch 49.92 to 51.59 %).
A ratio of 1 to 1 gave 51.58 % at typ and a ratio of 1 to 2 gave 57.37 %, so the duty moves
about 5.6 points for each halving of the ratio.
