<!-- ---------------------------------------------------------------------------
dither_settle_margin.md    dith and fine bits settling margin at the crossings
---------------------------------------------------------------------------- -->
# dith and fine bits settling margin at the crossings

## 1. Failure

dith settled 239.6 ps after the osc rise at ss, 1.14 V, -40 °C, against 250 ps (30 % of a
1.2 GHz period), with osc driven by an inverter (finding L10 of the design review). The plan asks
for 40 ps to spare at every crossing with osc from the DCO's own output stage. In a scratch deck of
the retimed gate at that corner, with osc from an inverter of the output stage's size into 30 fF
(schematic), dith settled in 239 ps.

## 2. Cause

dith's static driver (4 and 3 um) was sized for the dither cell on the ring node, but the DCO now
drives that cell through its own code inverter, so the driver only loaded dith_bar. The dith
clock's first stage (1 and 2 um) drove 13.5 um of gate, and the flop's evaluate branch and output
stage were narrow against it.

## 3. Fix

The dith driver is 2.4 and 1.2 um (XM142, XM143), the output stage 2.4 and 2 um (XM128, XM129,
XM133), the evaluate branch and its foot 3 and 4 um (XM112, XM144), and the dith clock's first
stage 1.5 and 3 um (XMc5, XMc6). In the scratch deck dith then settled in 203 ps at that corner.

## 4. Figures

The table gives the dither gate bench (benches/blocks/dither_gate_tb.sp, schematic, 2026-12-22)
with the DCO at c = 15 driving osc, the divider and the clock buffer into 200 fF, and the fine
code stepped 31, 32, 31, 32 with bit 5 100 ps late. Settling is from the osc rise to within 10 %
of the rail, the limit is 210 ps, and the skew is the spread of the six fine bits' mid crossings.
Both counts of 16 cycles held exactly 9 dith cycles at every corner, and the fine code reached
the bank at the second osc rise after the load toggle. The runs were `signoff sim
signoff/fretick.toml dither_gate --corner slow` (and `fast`), `--corner fast --at temp=105 --at
vdd=1.14` for the hot crossing, and for typ and the cold crossing ngspice by hand on the same deck
with the kit's corner sections in its own .lib lines (one thread), before those lines were taken
out for signoff.

| Corner | Run | Frequency | dith settle | f settle | f skew | Power |
|---|---|---|---|---|---|---|
| typ, tt, 1.2 V, 27 °C | by hand, 06:28 | 1191.7 MHz | 140.7 ps | 145.0 ps | 6.7 ps | 0.531 mW |
| slow, ss, 1.14 V, 105 °C, wcs | signoff sim, 06:53 | 980.5 MHz | 196.1 ps | 198.7 ps | 8.9 ps | 0.389 mW |
| fast, ff, 1.26 V, -40 °C, bcs | signoff sim, 06:53 | 1216.6 MHz | 103.6 ps | 104.7 ps | 6.7 ps | 0.618 mW |
| ss, 1.14 V, -40 °C, wcs | by hand, 06:35 | 689.4 MHz | 190.9 ps | 186.6 ps | 8.3 ps | 0.273 mW |
| ff, 1.14 V, 105 °C, bcs | signoff sim, 07:02 | 1324.0 MHz | 188.2 ps | 131.2 ps | 9.5 ps | 0.564 mW |

The DCO reaches only 689 MHz at ss, 1.14 V, -40 °C (a pending item of the DCO), so that run holds
fewer cycles, but the settling time is set by the edge and not by the period. The worst margin
is 51 ps (f at slow) against 250 ps. The skew comes closest to its limit at the hot crossing,
9.5 ps against 10 ps, because there the pmos enable, which leads by one stage, is relatively the
stronger.

These runs were on the gate before its third synchroniser flop (design note on the dither carry
at a code change), which gives the typ, slow and fast figures of the present gate. The crossings
have not been rerun on it.
