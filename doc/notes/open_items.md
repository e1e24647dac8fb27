<!-- ---------------------------------------------------------------------------
open_items.md    details of the open items on the pending list
---------------------------------------------------------------------------- -->
# Open items in detail

The pending list holds one line an item, with its figure, its run and its reason. This note holds
what those lines leave out, one section an item, under the item's key.

## 1. locked_correction_judged

The transistor run judged 2 of its 14 decisions at typ, 3 at slow and 4 at fast (loop bench
transistor run, CI run started 2026-12-23 13:09 UTC, schematic), against at least 4. The CI run
started 07:08 UTC, before the replica's bias line capacitors, gave 4, 3 and 1, and that of
2026-12-22 23:30 UTC, before the present leg bias and replica, 2, 1 and 3. The narrow
gear's corrections are mostly within the dither's quantisation, so the change of the clk_out
period that a decision makes is smaller than the spread that the dither adds to it. The judging is
to read the window change with the dither pulses counted out, so that a smaller floor is
justified, and the run is to start off the lock code (design review, finding M5).

## 2. divider_realign

The divider's realign input is built (ports osc p0 p1 p2 p3 run realign ref_clk ref_late div_clk
vdd vss, Fretick registers, section 9). Its block bench (benches/blocks/divider_tb.sp, case xd, run
by benches/blocks/corner_run.sh at typ, 2026-12-22 15:50 UTC, schematic) holds the count with osc
running and puts the first divided rise 19 periods and 235.0 ps (the divider's delay) after the
osc rise that follows the release, as the model's divider does.

No sign-off bench drives realign, because the logic's realign output is not among the loop deck's
co-simulated outputs. The loop deck holds it low, and the freeze return runs only in the
real-number benches. The load state holds div_clk high, so the hold starts with one extra divided
rise that the model's divider does not make.

## 3. bbpd_aperture

The detector's aperture sigma (plan 1 ps) is measured by no noise run. The model bench's
detector_aperture_ps is half the span of its two flip brackets in a noiseless transient, bounded
by its bisection's resolution.

## 4. model_agreement_span

model_agreement holds at every corner it runs, 13.83 % at typ, 1.54 % at slow and 4.71 % at fast
(loop bench step run and model, CI run started 2026-12-23 07:08 UTC, schematic and model). A loop
bench run at typ on the former leg bias read 18.49 % (started 2026-12-23 05:10 UTC), and the CI run
of 2026-12-22 23:30 UTC read 16.80 %, its largest difference at the step run's last cycle (model
-2.16 ps, transistors -8.88 ps in the loop bench at typ started 23:02 UTC), so the margin to 20 %
is small. The step run
covers 10 cycles after its 40 ps step and does not compare the overshoot after them, and a model
with its code latency doubled differs by only 0 to 4.4 % over those 10 cycles (design review,
finding M4).

## 5. narrow_gear_preset

The transistor run presets every gear to Kp 1, Ki 1 (M = 2 in tracking) through the
co-simulation wrapper, because the logic enters its own narrow gear only on the lock flag, after
two blocks of 16 windows, and div_clk does not reach the co-simulated logic yet. When div_clk
reaches the logic, its clock pin slows div_clk's edge against ref_late's, and the detector's offset
moves by about 0.2 ps for each ps of edge difference, so the load must be matched on ref_late
(design note on the detector offset on the loop's edges).

## 6. model_bench_detector_edges

The model bench's detector deck (benches/model.py) drives the detector's reference pin from the
receiver with kit clock pins and 20 fF, and div_clk from a kit inverter, while the loop joins
ref_late from the restart replica and the divider's div_clk. Its detector_offset_ps (0.442, 0.586
and 0.518 ps at typ, slow and fast, model bench runs of 2026-12-22 21:28 to 21:51 UTC) therefore
comes from other edges than the loop's (design note on the detector offset on the loop's edges,
design review, finding M7).

## 7. crossing_rows

Apart from the DCO's rows and the standby bench's rows bias_ripple_slow_cold and
bias_ripple_fast_hot, no sign-off bench runs at a crossing of temperature and supply, so the
crossings are held only by the block benches, run outside sign-off and CI: receiver hysteresis
123 mV at ff, 1.14 V, 105 C after its mend (plan 100 mV), detector offset -2.73 ps at ss, 1.14 V,
-40 C (plan 3 ps), block benches of 2026-12-22, schematic (Crossings of the corners, section 3).

## 8. crossing_runs

The DCO bench runs at the crossings through the project rows range_high_slow_cold,
range_low_slow_cold, band_overlap_slow_cold, range_high_fast_hot, range_low_fast_hot and
band_overlap_fast_hot, and the standby bench through bias_ripple_slow_cold and
bias_ripple_fast_hot. The standby bench's bias_wake has no row at the crossings, and reads 15.02 ns
at ss, 1.14 V, -40 C (standby bench, 2026-12-23 06:42 UTC, schematic, pending item
bias_wake_cold_crossing). The code replay bench met replay_dither and replay_period at ff, 1.14 V,
105 C on the present dither gate (0.9375 and 0.309 LSB, `signoff sim signoff/fretick.toml
code_replay --corner fast --at temp=105 --at vdd=1.14`, started 2026-12-22 22:31 UTC, schematic)
but gave no figure at ss, 1.14 V, -40 C, where the ring runs at 516.6 MHz and the bench's
compressed window of 5.5 ns holds fewer osc cycles than the gate's latency of 3 (design note on the
upper fraction's register). The fine-code carry bench, the model and the loop have not been run at
the crossings.

## 9. restart_residual at fast_wcs (closed in the replica bench's runs)

The replica bench's worst residual was 61.3 ps at fast_wcs (N = 16, fine 1, coarse 3) in the CI
run started 2026-12-23 07:08 UTC. The second attempt found the cause in the replica's own enable
kicks on its bias lines, which sped its ring near threshold, and held each line with a 0.6 pF
capacitor (design note on the replica's bias line kicks). The replica bench then gave 33.3, -33.9,
37.5, -33.1 and -37.6 ps at typ, slow, fast, slow_bcs and fast_wcs (runs started 11:21 to 12:29
UTC, schematic), so the row left the pending list. The next CI run confirms it.

## 10. ci_time

The CI run started 2026-12-23 13:09 UTC at commit e1c28b6 took 73 minutes on 8 cores, against 60:
unit tests, a spec stage of 3836 s and a faults stage of 517 s. The run before it (07:08 UTC,
a3e861c) took about 104 minutes, with a spec stage of 4737 s and a faults stage of 1313 s.

Four changes made the difference. The model bench runs up to four decks at once, with its survey
in two decks, so that a corner takes about 160 to 190 s of wall where it took 280 to 440 s; the
faults stage reruns it at five corners two at a time. The standby bench is split into the standby
deck (about 125 s) and the wake deck (about 215 s), and the standby fault reruns only the first.
The loop bench's band search starts from an estimate of the band, which saves two probe decks and
one ends deck a corner (codes read 293 s after the start at typ, against 383 s, on an idle
machine). The replica bench ends its restart points other than the middle one 4.5 ns after the
second reference rise, and the DCO bench reads its band ends in 11 decks in place of 16.

What is left is processor time. In the spec stage the loop bench took 1743 to 1858 s a corner, the
DCO bench 1384 to 1560 s (at nice 5 beside the loop), the replica bench 1011 to 1116 s, the code
replay 474 to 583 s and the fine-code carry 408 to 607 s. The loop bench finished at about 13:41
UTC, 31 minutes into the stage; the other benches then filled the eight cores for another 33
minutes. The standby and wake benches came last in the row order and started at 14:00 UTC. After
that run the project rows were put in the order of the benches' lengths in it (replica, the DCO's
crossings, code replay, fine-code carry, wake, then the shorter ones); rows, benches and faults are
unchanged, which was checked by loading both files, and the new order has not been timed by a CI
run.

Processor time by bench at typ, from `signoff sim` of a copy of signoff/fretick.toml without its
`at` rows, one bench at typ each, eight benches started together at 16:52 UTC and the loop bench at
16:58 UTC on 2026-12-23 (schematic; times under that load): loop 3,645 s (its transistor run about
1,400 s, step run about 900 s, the two settling runs about 310 s, codes about 560 s), replica
1,151 s, DCO 658 s (fine sweep 316 s, 11 band decks 336 s), code replay 579 s, fine-code carry
459 s, model 400 s, wake 263 s, dither gate 186 s, standby 157 s and duty about 26 s a sample.
With the loop at three corners and the rest at five, the crossings and the 20 duty samples, that
is about 32,500 s, near the 30,700 s that eight cores give in the spec stage's 3836 s.

Four changes followed:
- The code replay, fine-code carry and dither gate rows run at slow and fast only, each with the
  reason and the figures of the five-corner CI run that show those two corners the worst.
- The crossings' range rows read a DCO bench that measures the band ends only (`dco_bands`), the
  decks whose figures they judge; at ss, 1.14 V, -40 C it gave the CI run's 562.39 MHz,
  1154.75 MHz and 26.37 % (`signoff sim signoff/fretick.toml dco_bands --corner slow`, 18:18 UTC,
  schematic; the other crossing was not run).
- The replica bench's three band runs, which only pick the points' bands, run at 20 ps steps from
  Newton's operating point; at typ they picked the same nine bands and gave the same residuals
  (replica bench at typ, 18:03 UTC, schematic).
- The standby deck waits 64.6 ns before the wake, not 164.6 ns, and averages the standby current
  over two reference cycles: 2.613 against 2.611 uA at typ, bias_wake and the ripple unchanged
  (standby bench at typ, 18:21 UTC, schematic).

The CI run started 18:31 UTC at commit 1ea227c, with those changes, took 5478 s: a spec stage of
4713 s and a faults stage of 691 s. The loop bench took 2596 to 2767 s a corner, against 1743 to
1858 s in the 13:09 run, and its codes took 881 to 911 s of processor time, against 521 s in the
profile run at typ above. Eleven to fourteen ngspice runs shared the eight cores throughout: the
DCO bench's five corners beside the three loop corners for 33 to 38 minutes, then the model's five
corners at four decks each, then the replica's five at two each. Copies of one DCO band deck (band
15 at typ) run at once on the idle machine after it (20:05 UTC) took 18.5 s of processor time
alone, 21.7 s each as 8 copies (21.3 runs a minute), 26.2 s as 14 (17.6 a minute) and 24.5 s as
16 (19.3 a minute). More runs than cores thus cost about 10 to 17 % of the machine's work, which
does not explain all of the longer spec stage; the machine's speed during the 13:09 run was not
measured. Since that run the command benches beside the loop take a core slot for each ngspice
run, so that no more runs than cores run at once and the loop's never wait; this has not been
timed by a CI run. The fine-code carry bench at fast ran through the slots alone and gave the CI
run's 0.020 LSB (`signoff sim` at fast, 20:41 UTC, schematic).

The core slots were then removed again, since no CI run showed what they save; the benches beside
the loop keep their lower priority, and their time-outs are back to those before the slots. Every
command bench now ends with a note line of its processor time, its ngspice runs included, and the
duty and dither gate decks print the processor time of their transient. In sign-off the DCO bench
runs its band ends and the two pushing runs only, at the code nearest 800 MHz taken linear in the
fine code between the band's ends; the fine sweep, dither, restart and power runs follow with
DCO_TABLE set (`make dco`). The loop bench's band search probes run at 50 steps a cycle, and again
at 200 where a probe lies within 1 % of the period, so that the band is the one a search at 200
steps picks. The model bench was searched for decks that set no figure: the survey's 16 bands and
the local codes at 640, 800 and 960 MHz feed the model's cold starts and relocks at N = 16, 20 and
24, and the restart, detector, wake and code latency decks each set a model parameter, so none was
left out.

The table gives processor time by bench at typ from `signoff sim` runs on 2026-12-24 (schematic),
the loop bench with signoff/fretick.toml and the others with a copy of it without its `at` rows,
at most two ngspice runs at once from this work, while other work held the machine's load average
between about 4 and 7.5 on 8 cores. The before and after runs of the DCO bench ran side by side;
the before run of the loop bench ran at a lower load than its after run, whose unchanged decks took
24 % longer (the transistor run's 261,289 iterations took 1504 s of wall against 1951 s).

| Bench at typ | Run started (UTC) | Before (s) | After (s) |
|---|---|---|---|
| loop | 01:59 and 02:32 | 3,441 | 4,188 |
| dco | 03:13, side by side | 876 | 449 |
| dco_bands, its 11 band decks in the dco run after | 03:13 | 375 | 375 |
| model, decks unchanged, one run | 03:40 | 541 | 541 |
| replica, decks unchanged, one run | 03:53 | 1,513 | 1,513 |
| standby, one run | 03:30 | 174 | 174 |
| wake, one run | 03:27 | 373 | 373 |
| code_replay, one run | 03:45 | 929 | 929 |
| fine_retime, one run | 03:20 | 588 | 588 |
| dither_gate, one run | 03:34 | 343 | 343 |
| duty, one plain run | 03:34 | 42 | 42 |

Both loop runs printed the same figures (coarse 4, integral code 699, lock in 20 and 28 cycles,
cc_jitter_pp_ps 5.823, power_mw 4.059, step_error_pct 13.95, step_halving_ps 0.083 and
locked_judged_signs 2). Both DCO runs gave fmin 614.97 MHz, fmax 1265.16 MHz, overlap 33.45 % and
pushing -0.497 ps per mV, the fine sweep's nearest code and the band ends' estimate both fine 43.
The search probes took 73 s against 144 s (three probes each), about 85 s less at the before run's
load, and the loop bench's codes were read 310 s after its start against 291 s at the lower load.

By the plan's arithmetic (the loop at three corners, the DCO at five and its band ends at the two
crossings, standby at five and two crossings, code replay, fine-code carry and dither gate at
two, duty in 25 runs and the rest at five), with the replica's 1,513 s, the spec stage
comes to about 33,576 s before and 33,682 s after at these loads, or 31,186 s with the loop
bench's after run taken at the before run's load (3,441 s less the search's 85 s, 3,356 s). The
DCO bench's change saves about 2,100 s over five corners and the search's about 260 s over three;
that is far from the 18,000 s that the plan asks. At this load every bench took more than the
profile above (the dither gate 343 s against 186 s, the code replay 929 s against 579 s), so the
totals are not a CI run's. The loop bench's transistor run, step run, settling
runs and start runs (2,924 s of the before run's deck wall time) are what remains of its time,
and a step run at 50 steps a cycle, which the plan counts on, is left to the later redesign of
the step comparison.

The CI run started 2026-12-24 04:20 UTC at commit d1d3fa4, with those changes, the stopped
state and the wake order, took 5686 s: unit tests, a spec stage of 4670 s and a faults stage of
962 s. By the processor-time notes in its logs the spec stage took 35,882 s: loop 13,786 s over
three corners, replica 6,261, standby and wake 4,338, code replay, fine-code carry and dither
gate 3,941, DCO and its band ends 3,186, model 3,112, duty 1,244. Without the core slots up to
18 ngspice runs shared the 8 cores while the loop bench ran, each loop corner's transistor run
got about 85 % of a core, and the loop bench took 2809 to 2964 s of wall a corner. Ways on, not
yet tried: fewer model decks at once beside the loop (MODEL_RUNS), the loop's step run at 50
steps and a transistor run of at most 20 cycles (the loop evidence), and finding where the
replica bench's time goes now that its transient from zero is gone.

## 11. model_figure_spread

Two model bench runs at typ whose dither step differed by 0.0003 LSB (1.00574 against 1.00603,
from local slots shifted by under a picosecond when the survey was split in two decks) gave
bandwidth 3.281 and 3.214 MHz and ref_spur -85.49 and -76.14 dBc (model runs with mixed tables and
parameters, 2026-12-23 11:18 UTC, model). The model's bandwidth therefore repeats to about 2 % and
its spur to about 10 dB for inputs that no measurement can tell apart. cold_start, relock and the
model assertions did not move.

## 12. replica_wake_first_firing

After a wake the replica's first ref_late rise comes 1567.67 ps after the restart rise at
fast_wcs, against 802.74 ps of restart latency and about 900 ps when settled. At typ it comes after
1150.31 ps, and at fast after 925.07 ps (wake bench, CI run started 2026-12-23 13:09 UTC,
schematic). In a standby run on the CI deck before the replica's bias line capacitors it came after
944.1 ps at fast_wcs. The capacitors hold the replica's lines against its own kicks, and so also
slow them when the bias wakes. The detector compares the first divided rise with the next firing,
whose residual the wake_residual row holds (-16.0 ps at fast_wcs), so no decision reads the slow
first firing; a wake sooner after pd falls would.

## 13. operating_point_state (closed by the held stopped state)

The standby, wake and replica benches took their operating point from a 200 ns transient in 1 ns
steps from zero (`optran 1 1 1`), which never tries Newton. With Newton, gmin and source stepping
tried first (`optran 0 0 0`), runs at typ found other states (`signoff sim` of the standby, wake
and replica benches at typ, 2026-12-23 17:20 to 17:50 UTC, schematic):

| Figure | Transient from zero | Newton |
|---|---|---|
| standby_current | 2.611 uA | 22.749 uA |
| bias_wake | 5.456 ns | 5.458 ns |
| wake_residual | -15.4 ps | -3.3 ps |
| restart_residual, N = 16, fine 1 | 33.3 ps | 12.0 ps |
| restart_residual, worst of nine | 33.3 ps | -14.0 ps |

This section named the dither gate's synchronisers, the detector's flops, the replica's hold and
the DCO's coarse switch nodes. The nodes that differed were more and partly others: the stopped
ring's leg nodes and, in standby, ring2, ring3 and ring1_pull of the DCO, the replica's stage 2 leg
nodes, ring1_pull and p enable lines (an n pass alone left them at about 0.83 V in standby), the
synchronisers' first and second stages (their clock is held high while stopped, so their outputs
were driven and the stages behind them floated), the divider's mod2 and the detector's retiming
output flop_q_b, which floats while ref_clk is low and sat at 0.86 V at Newton's operating point
at fast. The replica's hold node was already held (design note on the replica's operating point).
Every one of those nodes is now held while stopped and in standby, the three benches start from
Newton's operating point with no transient from zero, and the standby bench enters standby from a
running ring and holds the static standby current to within 0.2 uA of Newton's as row
standby_state (design note on the stopped state, with the figures at all five corners).
