<!-- ---------------------------------------------------------------------------
dither_upper_fraction.md    upper fraction registered with its carry
---------------------------------------------------------------------------- -->
# Upper fraction registered with its carry

## 1. Failure

The code replay bench (CI run started 2026-12-22 16:49 UTC, schematic) gave replay_dither_error
1 at slow against 15/16, and replay_period_excess_lsb 1.190 at slow and 0.509 at typ against
0.5. At slow the bank held fine + 1 with dith high in the first cycle after a change from
frac 15 to frac 0. At typ one clk_out period was about 0.9 ps long where fine 32 gave way to
fine 31 with dith, two codes of equal units. The loop bench at typ locked at integral code 847,
fine 52 with frac 15, and gave 8.119 ps of cycle-to-cycle jitter against 8 ps.

## 2. Cause

Scratch runs of the code replay deck with probes inside the gate (schematic, 20:28 to 20:45 UTC)
gave the edge times that follow, from the osc rise that samples the toggle (R1) and the next
two (R2, R3). At slow the period was 1453 ps.

The dith pulse at slow came from frac bits 2 and 3. Their latches opened in the osc low phase
after R2, 257 ps after the osc fall, and each latch drives ten gate loads of the upper half
through one small inverter. The carry into bit 3 fell only 84 ps before R3, and the pull-up of
carry4_bar, three pmos in series, had not risen when the dith clock rose 74 ps after R3. The
dith flop took the old carry, so the first cycle of frac 0 held a dith pulse. A first version
that held those two latches open for the whole cycle of the late toggle met the replay at slow,
but its path from R2 to carry4_bar took 1293 ps (scratch run, 20:48 UTC), so it would miss
above about 800 MHz at slow.

The long period at typ came from the order in which the bank's nodes move, not from a bit in
the wrong period. f0 to f5 crossed within 4 ps, 81 to 85 ps after the osc rise, and dith 29 ps
later. The DCO's two inverters of each bit pass a falling bit about 5 ps faster than a rising
one, so bankp5 fell 125 ps after the rise and bankp4 and bankp0 rose 130 and 131 ps after it,
while ring2 was still rising to its peak. ring2 then dipped by 13 mV and ran 3 mV high through
its fall, which delayed it by about 1 ps. The table gives the first period of each change
against the steady period, in scratch runs of the same deck (schematic, 20:28 to 21:08 UTC, short
sequences for the 20 % narrower stages).

| Output stages, nmos side | Corner | fine 32 to 31 with dith | fine 31 with dith to 32 |
|---|---|---|---|
| as before | typ | +0.97 ps | -0.1 to -0.2 ps |
| 20 % narrower | typ | +0.4 ps | -0.8 ps |
| as before (fine 16 and 15) | slow | +0.8 ps | -0.8 ps |
| 20 % narrower (fine 16 and 15) | slow | +0.15 ps | -1.34 ps |
| 7 % narrower, present gate | typ | +0.80 ps | -0.33 ps |
| 7 % narrower, present gate (fine 16 and 15) | slow | +0.60 ps | -0.93 ps |

The order of the edges moves both changes of a pair by the same amount. No order removed what
is left, about 0.6 ps at typ and 0.75 ps at slow of opposite sign at the two changes, and the
slow corner's pair was already balanced before the change.

## 3. Fix

All four frac latches now take the code on frac_open, which is open for the whole cycle in
which the first two synchroniser flops differ and opens well after the osc rise that sampled
the accumulator. Two TSPC flops on the accumulator clock then pass frac bits 2 and 3 to the
upper half one cycle later, with the registered carry they belong to, and an inverter of the
accumulator bits' size drives their ten gate loads. While waiting, a clocked inverter makes
each flop follow its latch, so a restart adds the present fraction. The fine bits keep their
window in the osc low phase after the late toggle, and f and dith still move on the third osc
rise after the toggle, so the behavioural and model gates are unchanged.

The nmos enables and data devices of the fine bits' output stages are 7 % narrower, so the
falling bits leave a few picoseconds after the rising ones. That balances the long period at
typ against the short one at slow. The gate has 24 more devices.

## 4. Figures

At slow the upper half's fraction now changes 329 to 392 ps after R2 and the carry into bit 3
476 ps after it, so the path ends long before the dith clock at any frequency of the range
(scratch run of the code replay deck, 21:01 UTC, schematic).

The table gives the code replay bench on the present gate, `signoff sim signoff/fretick.toml
code_replay --corner CORNER` (2026-12-22, schematic, on the deck before its 1 Tohm shunt was
added for the cold crossing). The latency counts osc rises from the load toggle at the gate's
pin to the bank change.

| Corner | Run (UTC) | replay_dither_error | replay_period_excess_lsb | base 31 | base 15 | Latency |
|---|---|---|---|---|---|---|
| typ | 21:07 | 0.9375 | 0.392 | 0.392 | 0.265 | 2 to 3 |
| slow | 21:14 | 0.9375 | 0.388 | 0.388 | 0.367 | 3 |
| fast | 21:23 | 0.9375 | 0.206 | 0.193 | 0.206 | 2 to 3 |

At the crossings the same bench, one ngspice run at a time, gave replay_dither_error 0.9375 and
replay_period_excess_lsb 0.309 at ff, 1.14 V, 105 C (base 31 0.309, base 15 0.278, latency 2 to 3,
`--corner fast --at temp=105 --at vdd=1.14`, started 22:31 UTC, schematic, deck without the
shunt). At ss, 1.14 V, -40 C, with the shunt, it gave no figure (started 22:31 UTC): the ring ran
at 516.6 MHz, so the bench's compressed reference window of 5.5 ns held 2.8 osc cycles, fewer than
the gate's latency of 3, and a bank change came before the next load toggle. Before the shunt the
same run found no operating point. The bench needs a longer window at that crossing.

The dither gate bench, `signoff sim signoff/fretick.toml dither_gate --corner CORNER`
(schematic), gave the figures below. Both counts of 16 cycles held exactly 9 dith cycles at every
corner.

| Corner | Run (UTC) | Frequency | dith settle | f settle | f skew | Power | Latency |
|---|---|---|---|---|---|---|---|
| typ | 21:34 | 1178.8 MHz | 140.47 ps | 145.44 ps | 3.82 ps | 0.562 mW | 3 |
| slow | 21:30 | 963.35 MHz | 195.71 ps | 198.94 ps | 4.07 ps | 0.405 mW | 2 to 3 |
| fast | 21:38 | 1269.1 MHz | 103.36 ps | 105.23 ps | 4.09 ps | 0.700 mW | 3 |

The fine-code carry bench, `signoff sim signoff/fretick.toml fine_retime --corner CORNER`
(schematic, bit 5 100 ps late, N = 16, 20 and 24), gave fine_glitch_lsb 0.031 at typ (21:30 UTC,
0.007 to 0.031 over the three N, f skew 3.8 to 3.9 ps), 0.023 at slow (21:38 UTC, 0.008 to
0.023, f skew 4.1 ps) and 0.013 at fast (21:43 UTC, 0.011 to 0.013, f skew 4.1 to 4.5 ps). Every
change took 2 or 3 osc rises from the load toggle at the gate's pin.

The loop bench at typ on the present gate, `signoff sim signoff/fretick.toml loop --corner typ`
(started 21:51 UTC, schematic, transistor run of 2 + 16 reference cycles), printed the figures
below. It locked at integral code 847 again.

| cc_jitter_pp_ps | locked_max_error_ps | locked_max_mean4_ps | power_mw | lock_cycles | fast_late_lock_cycles | step_error_pct | locked_judged_signs |
|---|---|---|---|---|---|---|---|
| 8.057 | 6.836 | 5.929 | 5.795 | 20 | 28 | 8.88 | 1 of 14 |

Row cc_jitter still misses 8 ps at typ. The two largest period steps, -4.86 and +3.24 ps, come
where the code moved from 849 (fine 53, frac 1) to 846 (fine 52, frac 14) right after the one
dith pulse of frac 1. The bank then held 54, 52 and 53 units in three periods of 1252.25,
1247.39 and 1250.63 ps, against 1250.08 ps for 53 units and a unit of 1.665 ps. Apart from any
code change, each switch of the dither cell alone leaves its first period about 0.55 ps longer
(dith rising) or 0.6 ps shorter (dith falling) than its unit gives, while f0 rising with dith
falling at one osc rise moved the period by only 0.07 ps. An exact first-order sigma-delta
already gives steps of two units, 3.33 ps, at such a change, so those transients take the row
past 8 ps. The bank and the dither cell switch about 150 ps after the osc rise, while ring2 is
still rising to its peak, and a switch at a phase where ring2 is held at a rail, or a dither cell
that couples less charge into ring2, is not yet tried.

