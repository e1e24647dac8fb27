<!-- ---------------------------------------------------------------------------
dco_bias_box_spread.md    leg bias whose spread missed the range over the box
---------------------------------------------------------------------------- -->
# Leg bias whose spread missed the range over the box

## 1. Failure

`make dco-box` runs the reduced DCO bench (bands 15, 2, 1 and 0) at the 16 conditions of the
specification's ranges. On the present bias (schematic, started 2026-12-24 at 02:03 UTC, commit
9d73766, page DCO range over the condition box) four conditions miss the plan's range of fmin at
most 620 MHz and fmax at least 1000 MHz, and three of them miss the specification's 640 MHz as well.
The table gives them.

| Condition | fmin_mhz | fmax_mhz | overlap_low_pct |
|---|---|---|---|
| ff, bcs passives, 1.14 V, −40 °C | 682.10 | 1408.52 | 34.67 |
| ss, bcs passives, 1.26 V, −40 °C | 661.43 | 1359.17 | 30.35 |
| ff, bcs passives, 1.26 V, 105 °C | 641.13 | 1348.33 | 33.82 |
| ss, wcs passives, 1.14 V, 105 °C | 483.58 | 992.05 | 28.06 |

Over the box fmin spreads by 1.430 and fmax by 1.420, against the plan's 1.27 (Fretick
architecture, section 3). The least bottom overlap is 24.37 % at ff, wcs passives, 1.26 V, −40 °C.

## 2. Cause

Scratch operating points of dco_bias alone, with each line read by 13 enable units held at vdd/2
(schematic, 2026-12-24 between 02:15 and 02:45 UTC), give the n line's current a unit at each
condition. The ring needs more current where it is slow, that is at ss, at 105 °C and at 1.14 V,
and its frequency does not depend on the passives, while every part of the bias goes about as
1/R. The n line's current rose only 1.035 times from −40 to 105 °C at ss, wcs passives and 1.14 V
(54.0 to 55.9 µA) and 1.18 times at ff, bcs passives and 1.14 V (53.0 to 62.4 µA), because the
replica, which rises with heat more than the core does, is subtracted.

A model of the ring from the two box runs of this note (the present bias and attempt 2) fits
fmax and fmin at each process to the n and the p line's currents within 1.1 % at ss and 6.8 % at
ff.
The ring follows the n line, with an exponent of 0.17 at ss and 0.31 at ff, and hardly the p line
(0.06). With exponents of 0.23 at ss and 0.5 at ff, from the ideal-current tables of the note
"Leg bias that lost the range at the crossings", a line that goes as 1/R holds the box in that
model only if it falls to 0.80 times from ss to ff, rises 1.46 times from −40 to 105 °C and falls
to 0.84 times from 1.14 to 1.26 V. These are model estimates, not simulated lines. The present
bias has the process and the supply parts and misses the temperature part.

## 3. Attempts

Two attempts were made on the bias, and one on its mismatch (note "Leg bias whose difference
amplified its mismatch"). None holds the box, and blocks/dco_bias.sp is unchanged.

| Attempt | Change | Result |
|---|---|---|
| 1 | widths of the six difference devices (XA1 to XA3, XB1 to XB3) refit to the model, the parts as they are | judged on the model only, not run on the box. The best worst-case margin was −2.9 % with the parts' currents taken as linear in the widths, and −6.7 % with the widths set in the scratch bias deck and its operating points read at each condition. Five conditions stay pinned at the limit, because the parts offer no current that rises with heat without rising with the replica |
| 2 | replica resistor XS2 in rsil, whose current falls with heat and falls more at wcs, with the difference devices refit | box run missed 6 of 16 conditions (note "Replica resistor in silicided poly") |

## 4. Still open

The box needs a line current that rises about 1.46 times with heat at a fixed process and supply,
which a subtraction of the replica takes away. The weak-inversion core alone gave that rise (its
share in XA1 went from 129.8 to 189.2 µA from −40 to 105 °C at slow, 1.14 V), so a line made of
the core's share and a process and supply part that is not subtracted from it is the next form to
try, with the ring's own supply, which the plan names, or the range trim of the bias as the second
lever. The model of section 2 rests on two runs a condition. A bias that passes it must still be
run on the box, and under mismatch at fast_wcs and at the box's worst conditions.
