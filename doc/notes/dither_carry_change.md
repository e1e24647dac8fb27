<!-- ---------------------------------------------------------------------------
dither_carry_change.md    dither carry held over a code change
---------------------------------------------------------------------------- -->
# Dither carry held over a code change

## 1. Failure

With the retimed dither gate in the loop deck, the loop bench's transistor run at typ (CI run of
2026-12-22 07:35, schematic, 2 + 16 reference cycles) gave a cycle-to-cycle jitter of 8.027 ps
against 8 ps. At a code change one clk_out period was 2.45 ps short and the next 2.49 ps long,
each more than a fine step of about 1.8 ps.

## 2. Cause

The code replay bench (benches/code_replay.py) replays the logic's smallest moves into the DCO,
dither gate, divider and clock buffer at N = 20, coarse 5, with fine k and frac 15 stepping to
k + 1 and frac 0 and back every 5.5 ns, frac kicks of one and a move of both at one toggle. It
runs in about 5 minutes against the loop bench's 50. On the gate as it was (`signoff sim
signoff/fretick.toml code_replay --corner typ`, 2026-12-22 15:00 UTC, schematic) the bank held
fine + 1 with dith high four times while the code due was k + 1 with frac 0. At k = 15 one
period held 15 units (1171.30 ps), the next 17 (1175.93 ps), against 1173.70 ps for 16 units,
the loop's pattern. replay_dither_error was 1.000 and replay_period_excess_lsb 1.067.

The accumulator registers the carry from bit 1 to bit 2, so bits 2 and 3 add it one cycle late.
All four frac bits were latched on the same toggle, so a carry made with frac 15 was added after
the change to frac 0. The accumulator then held up to 19, and gave a dith pulse at frac 0. The
fine bits, the latch timing and the skew of the bank were not the cause: every fine change came
on one osc rise after the synchroniser saw the toggle, in both runs. The behavioural gate of the
settling run had the same latency, two osc rises, but a plain accumulator, so it never showed the
pulse.

## 3. Fix

A third synchroniser flop delays the toggle by one more cycle. The latches of frac bits 0 and 1
open in the osc low phase after the first toggle, and those of the fine bits and frac bits 2 and
3 one cycle later. The upper half of the accumulator then adds its frac bits together with the
carry they belong to, so f and dith follow a plain first-order sigma-delta of the code, changing
on one osc rise, the third after the load toggle. The behavioural gate latches the code one cycle
later too, and the loop bench times its correction windows from the third osc rise.

The third flop first shared code_clock with the other two, which also clocks the nmos enables of
the fine bits' output stages. The dither gate bench then gave a fine skew of 12.78 ps at slow
against 10 ps (2026-12-22 15:32 UTC, schematic), with the falling bits trailing the rising ones.
The three flops now have a clock of their own, sync_clock, from a small inverter on
code_clock_bar, which leaves code_clock lighter than before. The gate gains 29 devices.

## 4. Figures

The table gives the code replay bench at typ (schematic) on the three gates. The dither error is
the largest dith count less frac/16 of its cycles over any stretch of one code, 15/16 for an
exact sigma-delta, and the excess is the largest clk_out period beyond those its code may give,
in fine steps. The latency counts osc rises from the load toggle at the gate's pin to the bank
change, and moves by one with the toggle's phase against osc.

| Gate | Run (UTC) | replay_dither_error | replay_period_excess_lsb | Latency |
|---|---|---|---|---|
| all frac bits on one toggle | 15:00 | 1.000 | 1.067 | 1 to 2 |
| frac bits 2 and 3 a cycle later | 15:05 | 0.938 | 0.402 | 3 |
| and the flops on sync_clock | 16:04 | 0.9375 | 0.521 | 2 to 3 |
| the same at slow | 16:12 | 1 | 1.057 | 2 to 3 |
| the same at fast | 16:21 | 0.9375 | 0.24 | 3 |

At typ and fast the excess left comes from a code change being shared over two periods. At typ
one period is up to 0.97 ps long where fine 32 gives way to fine 31 with dith, whose units are
equal, so row replay_period (0.5 LSB) is missed. At slow the fix does not yet hold: after a change
from fine 15 with frac 14 to fine 16 with frac 0 the bank held 15 and then 17 units, one period
2.6 ps short and the next 2.7 ps long, the loop's pattern, once in the run. Its cause is not yet
found, and rows replay_dither and replay_period stay listed.

The table gives the loop bench at typ, `signoff sim signoff/fretick.toml loop --corner typ`
(2026-12-22, schematic, transistor run of 2 + 16 reference cycles from lock code 448, fine 28
with frac 0, where a step of one LSB crosses from frac 15 to 0).

| Gate | Run (UTC) | cc_jitter_pp_ps | locked_max_mean4_ps | power_mw | lock_cycles |
|---|---|---|---|---|---|
| frac bits 2 and 3 a cycle later | 15:09 to 15:42 | 5.87 | 15.52 | 3.222 | 26 |
| and the flops on sync_clock | 15:42 to 16:11 | 5.872 | 15.33 | 3.231 | 26 |

The dither gate bench on the present gate (`signoff sim signoff/fretick.toml dither_gate`,
schematic) gave the figures below.

| Corner | Run (UTC) | dith settle | f settle | f skew | Power | Latency |
|---|---|---|---|---|---|---|
| typ | 15:58 | 140.47 ps | 147.15 ps | 3.86 ps | 0.567 mW | 2 to 3 |
| slow | 15:39 | 195.78 ps | 201.43 ps | 4.09 ps | 0.414 mW | 3 |
| fast | 16:01 | 105.39 ps | 106.35 ps | 3.62 ps | 0.663 mW | 3 |

The fine-code carry bench (`signoff sim signoff/fretick.toml fine_retime`, schematic, bit 5
100 ps late, N = 16, 20 and 24) gave fine_glitch_lsb 0.243 at typ (16:12), 0.19 at slow (16:19)
and 0.541 at fast (16:25), with an f skew of 3.6 to 4.1 ps.

The model bench at typ (`signoff sim signoff/fretick.toml model --corner typ`, 15:22 to 15:28,
schematic blocks, on the gate with its flops still on code_clock) printed code_latency_cycles =
3.000 and then stopped on the model's cold start and relock (review case C3).
