.. ----------------------------------------------------------------------------
.. design_review.rst    review findings on the plan and their cover
.. ----------------------------------------------------------------------------

=====================
Fretick design review
=====================

1. Findings
===========

The plan was reviewed by reading it before design work, with only the requirements at hand. Each finding below
comes with its failing case, how badly it breaks the design, the fix taken, and the test or run that
covers it. The first table holds the findings on the plan, the second the cases of a later reading
of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 24 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With one reference cycle of loop latency at N = 20, a 2 ps fine step and a tracking kick of
       Kp 8, the limit cycle swings from about -44 to +49 ps and a 4-cycle mean reaches 31 ps.
     - breaks lock and bandwidth
     - Logic clocked on the fall of ref_clk, tracking kick of half the failing one (Kp 4, one
       fine step in four), integral update every M windows (M = 1 at reset).
     - Loop bench (transistors, typ): the logic trace shows the codes moving at the fall, half a
       window after the decision. The bandwidth row is not yet covered (model).
   * - R2
     - A 250 ps restart error with half a fine step of drift relocks in 18 to 26 cycles.
     - breaks relock
     - Learned one-window restart offset, ring stopped in one fixed state, divider held at a fixed
       count, relock gear.
     - DCO bench prints the restart latency at every corner. Relock, the offset search and the
       relock gear are not yet covered (restart trim, modes and the model).
   * - R3
     - A coarse search at fine 32 leaves targets out of reach, and auto_recal repeats it forever.
     - breaks cold start
     - Coarse search at fine 56, err_range only at the outer ends of bands 0 and 15.
     - Logic bench cold starts at N = 16, 20 and 24 and targets beyond both ends (model). Row
       cold_start met, 10.41 to 10.67 µs at typ, slow and fast (model bench, `signoff sim`,
       2026-12-22 22:53 to 23:03 UTC, model on parameters measured on the schematic).
   * - R4
     - Plain inverters spread about 1.6 from slow to fast, so range, overlap and the
       cycle-to-cycle limit cannot close together.
     - breaks jitter or range
     - Leg bias tracking process and temperature, fine step 1.5 to 1.9 ps, DNL and dither cell
       bounds.
     - DCO bench prints the spread input, fine step, DNL and dither step at every corner; the
       cc_jitter row on transistors.
   * - R5
     - With Kp 16 the kick is below a two-step drift and a gear change that waits for the lock
       flag puts lock at cycle 48 or never.
     - breaks lock time
     - Acquisition Kp 25 with Ki 2, left at a sign change that ends a run of at least 8 equal
       decisions or on 3 sign changes within 8 decisions, never waiting for the lock flag; an
       intermediate gear of Kp 8 for at least 8 windows; tracking at Kp 4, Ki 1 (Kp 2 let
       the phase run away after the handover at fast; design note on the tracking kick).
     - Gear-tuning sweep around the RTL (model, model/tune/run_tune.py) over the four sign
       pairings, 16 fraction positions and fine steps of 1.5 to 1.9 ps, run by tests/test_rtl.py;
       lock rows on transistors.
   * - R6
     - A standby or freeze request during the band search leaves half-searched codes.
     - hang in the field
     - Such a request aborts the search, which restarts from its first window.
     - Logic bench cases of standby and freeze in the coarse, fine and trim phases (model).
   * - R7
     - One zero crossing in 16 windows declares lock during the overshoot.
     - false lock flag
     - Lock needs four sign changes in 16 windows and an integral that moves by at most 8 LSB.
     - Logic bench case of a slow overshoot, and the model's assertion that lock implies a
       4-cycle mean within 25 ps.
   * - R8
     - The transistor loop may take 19 to 60 minutes a corner on one thread.
     - risk to sign-off time
     - Low device count, a timed two-cycle run at the slow corner first, and the specification's
       two-run form if 56 cycles exceed 30 minutes.
     - Timed two-cycle run in the notes; loop bench prints its wall time.
   * - R9
     - Only the sum I + P saturates, so I wraps from 0 to 1023.
     - wrong code, hang
     - I saturates and never wraps.
     - RTL test driving I into both limits.

2. Cases of a second reading
============================

A second reading of the plan gave five cases, worked by loop arithmetic and not by simulation.
Each was checked against the design as it stands, by the shortest run that shows it where the
part exists. The table gives each case that held for the plan and where it stands now.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 24 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Codes two fine steps fast with the divided edge 312 ps late cross zero near cycle 3 while
       the integral still runs away. Leaving acquisition at that first sign change ends in a
       drift to about -860 ps and no lock within 40 cycles.
     - breaks lock time
     - Acquisition is left only after a run of at least 8 equal decisions ends, or on 3 sign
       changes within 8 decisions, which shows that the drift is below the intermediate gear's
       kick.
     - Gear-tuning sweep (model) over all four sign pairings: the plain rule fails all 48
       fast-and-late runs, the new rule locks every run by cycle 29. The loop bench's second
       settling run starts from this pairing at every corner and prints
       fast_late_lock_cycles, held by the project's row lock_fast_late. The 56-cycle run of
       this pairing with every block on transistors waits for a run time that allows it.
   * - C2
     - A write of N while locked changes the modulus without a new band search, and the loop
       balances at the old frequency with lock still set.
     - wrong frequency, lock flag false
     - An accepted change of N clears lock and repeats the band search and restart trim, and
       lock also needs the divided-edge count to equal the reference count over its window.
     - Logic bench case of a change of N when locked (model), and the lock detector's unit
       tests, which hold lock low unless two blocks count 16 divided edges.
   * - C3
     - After a restart the first divided edge can be 500 ps late or 750 ps early, more than a
       one-window offset can correct near either end of the fine range.
     - breaks relock
     - The trim is to cover only mismatch, with the detector's reference delayed through a
       replica of the restart and divider path, and relock is run at every N and near both ends
       of the fine range.
     - Restart trim in the logic with its unit tests. The restart replica (blocks/restart_replica.sp)
       feeds the detector in the loop, standby and model decks, and the project row
       restart_residual holds what is left for the trim within 50 ps at N = 20 (replica bench,
       schematic, every corner; 35.7 ps at slow and 20.0 ps at fast with the leg bias that
       tracks the ring's speed, `signoff sim` 2026-12-22 23:10 and 23:11 UTC). The model bench reads the
       bias wake on the enable lines of every coarse bit set and the code latency at the lock
       code, and row relock is met (case L7). The replica's fine bank copy stands at code 32,
       so a relock far from the search's code meets an error up to about 33 ps larger, which
       the model does not show (pending item restart_replica).
   * - C4
     - The restart trim stops the ring after lock has been flagged, and a return from freeze
       restarts a ring that is clocking the PHY.
     - clock lost at the PHY
     - Lock stays low until the trim has finished, and a return from freeze realigns only the
       divider and leaves the ring running.
     - Logic unit tests and the logic bench (lock low through the trim, freeze returns without a
       search). The analog divider holds and restarts its count on the realign input with the
       ring running, as the model's divider does, but no sign-off bench drives that input yet
       (pending item divider_realign).
   * - C5
     - Fine bits that reach the DCO with skew at a binary carry (31 to 32) leave out part of the
       load for a fraction of a period, giving a period error of several picoseconds.
     - breaks cycle-to-cycle jitter
     - Fine bits retimed in matched flops at the DCO, with a skew limit.
     - The dither gate retimes the fine bits on a synchronised load toggle and is in the loop
       deck. Row fine_glitch (fine-code carry bench, bit 5 100 ps late, N = 16, 20 and 24) gives
       at most 0.541 LSB, and row fine_skew (dither gate bench) 3.62 to 4.09 ps, at typ, slow and
       fast (2026-12-22, schematic, design note on the dither carry at a code change).

3. Review of the first loop
===========================

The first closed loop was reviewed by reading its netlists, benches, logic and pending list, and
by short runs of single blocks and of the project's decks at one corner each. A further reading of
the revised plan worked its cases in a loop model of its own and found V1 to V5. The table gives
each finding, its fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 24 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The constant-gm leg bias goes as 1/(mu R^2) and rises with temperature, so the DCO reaches
       only 713 MHz at ss, 1.14 V, -40 C, starts at 662 MHz at ff, 1.14 V, 105 C, and its band
       overlap falls to 13.5 % at slow and cold.
     - breaks range and overlap
     - Leg reference current flat in temperature within 10 %, mirror diodes at the legs'
       length, fine band sized for 20 % overlap at the crossings.
     - Fixed on the schematic by a leg bias that tracks the ring's speed, not by a flat
       current, which widened the corner spread (design notes on the flat leg current and on
       the leg bias that lost the range at the crossings). DCO bench rows at ss, 1.14 V, -40 C
       and ff, 1.14 V, 105 C (`signoff sim`, 2026-12-22 22:13 and 22:27 UTC, schematic) give
       1135.3 MHz at most with 25.76 % overlap, and 612.60 MHz at least. The plan's flat
       current is not built.
   * - L2
     - Unretimed fine bits. At typ, coarse 4, fine 31 to 32 with bit 5 100 ps late gives one
       period 27.7 ps short.
     - breaks cycle-to-cycle jitter
     - Fine bits retimed with dith on one osc edge in matched flops, skew at most 10 ps.
     - The retimed dither gate is in the loop. Its blip of 8.027 ps at typ came from a dith
       pulse left at frac 0 by the accumulator's registered carry. With frac bits 2 and 3
       latched a cycle after bits 0 and 1 (design note on the dither carry at a code change) the
       loop bench gives 5.872 ps at typ (2026-12-22 15:42 UTC, schematic), but the code replay
       bench still showed one such pulse at slow. With frac bits 2 and 3 passed through flops
       on the accumulator clock, and the fine bits' falling edges a few picoseconds behind the
       rising ones, the code replay bench gives replay_dither_error 0.9375 and
       replay_period_excess_lsb 0.392, 0.388 and 0.206 LSB at typ, slow and fast (2026-12-22
       21:07 to 21:29 UTC, schematic, design note on the upper fraction's register). The
       loop bench at typ then gave 8.057 ps on the constant-gm bias (21:51 UTC, schematic),
       from the dither cell's own switching transient at a code change. With the leg bias
       that tracks the ring's speed, row cc_jitter is met, 5.878, 5.793 and 4.843 ps at typ,
       slow and fast (loop bench, CI run started 2026-12-22 23:30 UTC, schematic).
   * - L3
     - The period table was read at 23 to 46 steps a cycle and the transistor run at 200, so the
       run started 2 ps a cycle fast and drifted by 257 ps.
     - breaks the two-run form
     - Every period that sets a code or fits a stand-in is measured at the step of the run that
       uses it, with a half-step check on one code within 0.2 ps.
     - Loop bench row step_halving, 0.074 to 0.083 ps, and row locked_mean_error, 8.8 to 15.5 ps (CI
       run of 2026-12-22 07:35, schematic).
   * - L4
     - The wrong-sign count compared the logic's moves with its own input, so a detector of
       swapped polarity printed 0, and neither that count nor the divided count was a row.
     - false pass
     - Sign judged against the measured phase error and the change of the clk_out period, with
       rows for the divided count, the wrong signs and the locked mean.
     - Rows locked_divided_count (met), locked_correction_sign and locked_correction_judged
       (pending), judged by measure/correction.py with tests of a swapped polarity. The
       circuit fault with swapped detector inputs is not built.
   * - L5
     - cc_jitter was read over cycles 3 to 10 of a run 228 ps out of lock.
     - wrong figure
     - Transistor run of 2 + 16 cycles started in lock.
     - Transistor run of 2 + 16 cycles, cc_jitter row over the last 16.
   * - L6
     - Tracking at Kp 4 gives a bandwidth of 7.9 to 9.0 MHz with 4.7 dB of peaking in the
       tuning model.
     - breaks bandwidth
     - Narrow gear on the lock flag, Kp 1, Ki 1, M 2 to 4.
     - Narrow gear in the logic. Row bandwidth met, 3.01 to 3.23 MHz at typ, slow and fast
       (model bench, `signoff sim`, 2026-12-22 22:53 to 23:03 UTC, model).
   * - L7
     - Wake returned to the acquisition gear and relock with half a fine step of drift took 13
       to 14 cycles.
     - breaks relock
     - Relock gear Kp 8, Ki 3, left at the first sign change for the intermediate gear, with a
       wider Ki field.
     - Relock gear in the logic. Row relock met, 4.5 cycles at typ, slow and fast (model bench
       started 2026-12-22 22:59, 23:04 and 22:59 UTC, model, design note on the relock gear's
       hand-over).
   * - L8
     - The bias had no power-down and drew 1.3 mA in standby.
     - defeats standby
     - pd port that turns the bias off, released one fall ahead of run (finding N2).
     - pd port and the standby bench. With the leg bias that tracks the ring's speed, row
       standby_current met, 2.62 to 5.66 µA, and row bias_wake met, 4.99 to 12.18 ns, the fast
       corner 0.3 ns inside its limit (standby bench, `signoff sim`, 2026-12-22 22:27 to
       22:30 UTC, schematic). Circuit fault bias_pd_wrong_line is caught by row
       standby_current with a figure (design note on the circuit faults whose rows gave no
       value).
   * - L9
     - The DCO moves its period by about 1 ps per mV of supply at typ, so a 30 mV step loses lock.
     - risk in the PHY
     - Beyond the specification: a regulated ring supply. The pushing figure is stated.
     - The DCO bench prints pushing_mhz_per_10mv.
   * - L10
     - dith settled in 239.6 ps at ss, 1.14 V, -40 C against 250 ps, with osc driven by an
       inverter and not by the DCO's output stage.
     - thin margin
     - f and dith settled with at least 40 ps to spare at every crossing, driven by the real
       output stage.
     - Dither gate bench rows dither_settle and fine_settle on the gate in the loop, osc from the
       DCO's output stage with its three loads: at most 201.43 ps (f at slow) against 210 ps at
       typ, slow and fast (2026-12-22, schematic). The crossings were run only on the gate before
       its third synchroniser flop (design note on the dither settling margin).
   * - V1
     - Clipping the kick within the fraction loses it at a fine boundary, so the 4-cycle mean
       reaches 33.9 ps and 315 of 2304 runs fire loss of lock.
     - false loss of lock
     - The kick crosses into the next fine code, only I + P saturates, and the narrow gear's
       loss-of-lock run is at least 12.
     - Loop filter lets the kick cross a fine boundary. Gear sweep over targets within 2 LSB of every
       fine boundary (model/tune, model).
   * - V2
     - A carry of I meeting a kick reversal at tracking Kp 4 gives a period change of 4.8 fine
       steps with the plan's tolerances, and the two-run transistor run ran in tracking.
     - breaks cycle-to-cycle jitter
     - Tracking Kp at most 3, the narrow gear preset in the transistor run.
     - Tracking Kp 3 in the logic, narrow values preset in the transistor run, cc_jitter row.
   * - V3
     - pd released at one fall and run at the next puts relock at 9.5 cycles or more from the
       wake request.
     - breaks relock
     - pd and run on the same fall, bias settled in under half a cycle, relock counted from the
       wake request.
     - Superseded by finding N2: run now rises one fall after pd, and relock from the wake
       request reads 5.5 cycles at typ and fast_wcs (model bench, 2026-12-24 02:03 and 02:07
       UTC, model), within the row's 8 because the restart trim and relock gear leave room. Row
       bias_wake met, 5.6 to 9.8 ns (standby bench, schematic, 2026-12-22 15:35 to 15:37 UTC).
   * - V4
     - A return from freeze realigns only the divider and leaves up to 625 ps of error, the
       relock gear leaves too early, loss of lock fires and auto_recal searches again.
     - hang in the field
     - Freeze return closes in the acquisition gear with loss of lock masked until lock returns,
       and applies no restart offset.
     - Logic bench freezes of 1, 100 and 10 000 cycles. The divider realign input is not yet in the
       loop (pending item divider_realign).
   * - V5
     - The code bus reaches the osc-clocked register at a phase set by N and the corner, so an osc
       edge can fall inside the bits' spread and capture 31 to 32 as 0 or 63.
     - breaks cycle-to-cycle jitter
     - Capture only a settled code through a load toggle synchronised into the osc domain.
     - Load toggle synchronised by three osc flops into the retimed gate, in the loop. Code
       replay row replay_fine: every fine change at one osc rise after the synchroniser sees the
       toggle, at typ, slow and fast (code replay bench, 2026-12-22, schematic).

4. Review of the logic, model and corners
=========================================

The landing of the logic, the model and the corners was reviewed by reading the blocks, the RTL,
the model, the benches and the pending list, and by short runs in copies of the project. The table
gives each finding, its fix and what covers it. Findings M1, M2 and M4 to M7 belong to the loop
evidence and are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 24 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Loss of lock leaves the loop in the narrow gear, whose only exit is a restart. A 0.15 %
       reference frequency step in lock regains lock after 980 cycles, 0.3 % and 1 % not in 1500.
     - breaks lock after any disturbance
     - Loss of lock drops to the acquisition gear with the codes kept and the loop closed;
       auto_recal searches only when lock has not returned within 128 windows.
     - Not covered yet. Logic bench cases in lock and a model bench row lock_regain_cycles are
       part of the loop evidence, still to be built.
   * - M2
     - The relock gear runs Ki 3, and the Ki fields take 1 to 3, where the specification's
       integral counter takes steps of 1 or 2.
     - breaks the specification
     - Ki 1 or 2 in every gear, other values refused with err_cfg, relock retuned within that.
     - Not covered yet (loop evidence, still to be built).
   * - M3
     - The model takes one restart error for every code, while the DCO's restart latency moves
       about 1.05 ps a fine code. With that slope the worst relock goes from 4.5 to 13.5 cycles.
     - breaks relock
     - The replica's fine bank copy follows the fine code; the model bench is to measure the
       restart error near both fine ends and the middle.
     - Replica bench row restart_residual, the worst of fine 1, 32 and 62 at N = 16, 20 and
       24: 33.3, -33.9, 37.5, -33.1 and -37.6 ps at typ, slow, fast, slow_bcs and fast_wcs,
       met with the replica's bias line capacitors (CI run started 2026-12-23 13:09 UTC,
       schematic). The
       model's restart error by fine code is not built yet (pending item restart_replica).
   * - M4
     - The model agreement compares 10 cycles after a step inside the restart windows, and a
       model with its code latency doubled differs by only 0 to 4.4 %.
     - false pass
     - Step applied to a loop in lock, compared over at least 30 cycles, with a discrimination
       figure from two model runs.
     - Not covered yet (loop evidence, still to be built). The pending item model_agreement_span holds the figures.
   * - M5
     - The transistor run starts at the lock code in a preset narrow gear, and every row it
       passes is also met by an open ring.
     - false pass
     - Start one fine step and 30 to 40 ps off, in the settling run's last gear, rows on the
       error pulled in, 16 windows.
     - Not covered yet (loop evidence, still to be built). The pending items locked_correction_judged and
       narrow_gear_preset hold the figures.
   * - M6
     - No acquisition has run on transistors.
     - the main claim unshown
     - The 56-cycle transistor loop from the specification's start, at typ first.
     - Not covered yet (loop evidence, still to be built).
   * - M7
     - The detector's offset on the loop's edges is -3.7 to -5.9 ps in the notes, while the
       model takes 0.44 ps from a deck with other edges.
     - wrong model
     - Detector measured on ref_late from the replica and div_clk from the divider with its
       loads, as a project row of at most 3 ps.
     - Not covered yet (loop evidence, still to be built). The pending item model_bench_detector_edges holds the
       figures.
   * - M8
     - The restart replica has a full copy of the DCO's bias, 3.1 mW of the loop's 8.0 mW.
     - power 2.6 times the earlier loop
     - The replica takes its lines from the DCO's bias core through its own small output
       devices (rbn and rbp of dco_bias).
     - Loop bench row power, 4.062 mW at typ (CI run started 2026-12-23 07:08 UTC,
       schematic), and Power by block, one transient with a supply a block at typ (`make
       power`, started 07:09 UTC): the replica with its bias lines 0.194 mW.
   * - M9
     - In standby the replica's ring1 is held by nothing, so a spurious ref_late may come about
       1 ns early at wake.
     - wrong first decision after wake
     - ring1 held while pd = 1.
     - Standby bench row wake_residual, the first divided rise after pd falls less the ref_late
       rise it is compared with: -8.1, -21.0, 13.4, -22.8 and 30.9 ps at typ, slow, fast,
       slow_bcs and fast_wcs (CI run started 2026-12-23 07:08 UTC, schematic). On a copy with the former replica the first ref_late came 10.9 ns before the
       restart and the row read +24919 ps.
   * - M10
     - At ff, 1.26 V, -40 C with wcs passives the DCO reaches only 930.2 MHz, and the bias's
       start-up never switches off, so bias_wake reads 135 ns.
     - breaks range and bias
     - Two more sign-off corners cross the passives. Every part of the leg current goes
       as 1/R, and the start-up senses the core by a current comparator, far from a trip point.
     - Rows range_low, range_high, band_overlap, standby_current, bias_wake and the project row
       bias_ripple at all five corners, the DCO's and the ripple's crossing rows (Fretick DCO,
       section 1). bias_wake at ss, 1.14 V, -40 C reads 15.02 ns and has no row (pending item
       bias_wake_cold_crossing).
   * - M11
     - A Schmitt receiver cannot meet 300 ps of delay on 0.6 V pp edges of 2 ns.
     - wrong budget
     - Delay at most 300 ps on 100 ps edges and 1.5 ns on 2 ns edges; the slow edge's jitter
       goes into the random-jitter estimate.
     - Receiver bench at the five corners and six crossings (Crossings of the corners, section
       3.1): 2 ns edges at most 825 ps rail to rail and 1296 ps at 0.6 V pp, met; 0.6 V pp on
       100 ps edges up to 437 ps, missed (pending item ref_rx_fast_small_edges).

5. Review of the bias, replica and passive corners
==================================================

The landings of the DCO bias, the restart replica and the passive corners were reviewed by reading
the DCO, its bias, the replica, the dither gate's stopped state, the standby and wake decks and the
open items, by a clean clone's CI run, and by the DCO's reduced range bench at conditions of the
specification's ranges beyond the five corners. The table gives each finding, its fix and what
covers it. Findings N4 and N5 belong to the drawn DCO and N8 and N9 to the loop evidence.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 24 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The stopped ring, its leg stacks, the dither gate's synchronisers and the flops hold nodes
       that nothing drives while the ring is stopped. At typ standby_current read 2.61 µA from a
       transient from zero and 22.7 µA from Newton's operating point, and the restart residual
       moved by up to 20 ps between the two.
     - breaks standby current in the field, moves relock
     - Every stopped node held at one level by small devices that are off while the ring runs,
       in the DCO and in the replica's copy alike; the standby, wake and replica benches start
       from Newton's operating point, and standby is entered from a running ring.
     - Standby bench from Newton's operating point and entered from a running ring at the five
       corners: standby_current 2.45 to 2.61 µA, and the new project row standby_state, the
       static current after a running ring less Newton's, 0.034 to 0.104 µA against 0.2 µA;
       restart_residual -16.9 to -35.8 ps and wake_residual -13.8 to -23.1 ps (standby, wake
       and replica benches, 2026-12-24 02:13 to 03:51 UTC, schematic; design note on the
       stopped state).
   * - N2
     - pd and run were released on the same reference fall, so the ring restarted about 11.7 ns
       after pd reached the DCO, where the bias needs 15.02 ns at ss, 1.14 V, -40 °C.
     - wrong restart phase at a crossing
     - run rises no earlier than the fall after the one that clears pd, on every path that
       raises run after pd, and decisions before the restart's first divided edge are discarded.
     - Logic bench check restart_order over the wake, a start from standby, a search started
       again after an aborted one, a start in freeze mode and a loop closed by hand from standby,
       and its planted fault logic_wake_same_fall (6 failures, 2026-12-24 02:13 UTC). Relock
       from the wake request 5.5 cycles at typ and fast_wcs (model bench, 02:03 and 02:07 UTC,
       model).The wake bench raises run one fall after pd, with
       the new project row wake_residual_slow_cold at ss, 1.14 V, -40 °C.
   * - N3
     - fmin read 681.92 MHz at ff, bcs passives, 1.14 V, -40 °C against at most 640, because the
       ring slows as the supply rises at ff and cold. Across the condition box fmin spreads by
       about 1.4 against the 2.05 that one band set spans.
     - breaks the range row
     - fmin at most 620 MHz and fmax at least 1000 MHz at all 16 conditions of the box, through
       a bias with a smaller spread and about 1 ps per mV of pushing, or a range trim.
     - `make dco-box` recorded in DCO range over the condition box (2026-12-24 05:57 UTC,
       schematic): 4 of 16 conditions miss, fmin up to 681.87 MHz. Three recorded
       attempts on the bias have not closed it (pending items dco_condition_box and
       dco_pushing). The rows at the box's worst conditions wait for a bias that meets them.
   * - N4
     - fmax at slow is 3.3 % above 960 MHz, about the whole wire estimate, and the fixed loads
       are MOS capacitors that act only above about 0.4 V.
     - the extracted DCO misses range or fine step
     - Range margin of N3 before drawing, and the extracted ring re-centred from its measured
       node capacitances.
     - Not covered yet (the drawn DCO, pending item dco_layout).
   * - N5
     - The replica's ring copy carries half of each DCO node's schematic load, within 12.4 ps of
       the restart residual's limit at fast_wcs, and the drawn ring2 will differ.
     - breaks restart residual once the DCO is drawn
     - Every node on the replica's path takes its DCO twin's extracted load; the replica also
       gets the DCO's stopped-state devices (N1).
     - The stopped-state devices are in the replica's copy (N1). The extracted loads are not
       covered yet (the drawn DCO).
   * - N6
     - A clean clone's CI took 73 to 91 minutes against the aim of 30, with the layout, the flow
       and the random-jitter estimate still to come; the spec stage's processor time was about
       32,500 s.
     - the next landings may not fit CI
     - Processor time about 18,000 s and the loop bench within 40 minutes, without dropping a
       row or a corner; each bench prints its processor time.
     - The core-slot scheduler is removed, every bench prints its processor time, the DCO bench
       runs in sign-off only the band ends and the pushing pair that its rows read, and the loop
       bench's band search probes at 50 steps a cycle. The CI run started 2026-12-24 04:20 UTC at
       d1d3fa4 took 95 minutes, with 35,882 s of processor time in its spec stage and the loop
       bench at 2809 to 2964 s of wall a corner (Fretick, section 2). Not met (pending item
       ci_time); the loop's step run at 50 steps and the shorter
       transistor run belong to the loop evidence.
   * - N7
     - Under 20 fixed-seed mismatch samples at fast_wcs fmax spanned 759 to 1246 MHz (sigma
       13.4 %), because each bias line is a small difference of large currents, and two samples
       could not be measured.
     - breaks the range under mismatch at a sign-off corner
     - A bias whose line is no small difference of large currents; a bench that measures any
       ring that runs.
     - The reduced bench resizes a short slot from the rises it held, and all 20 samples at
       fast_wcs were measured: fmax sigma 16.61 %, 9 below 1000 MHz (make dco-mismatch,
       2026-12-24 02:17 UTC, schematic); typ 3.55 %, slow 1.12 %, ff, bcs, 1.14 V, -40 °C 5.11 %.
       Not met (pending items dco_bias_mismatch and dco_mismatch_operating_point).
   * - N8
     - The transistor run started one fine step off in the tracking gear drifts 36 ps a cycle,
       loses lock and needs 56 to 59 minutes a corner.
     - the run cannot fit CI
     - Start at the lock fine code with the fraction 1 to 2 LSB off and about 20 ps of phase
       error, at most 20 cycles.
     - Not covered yet (loop evidence).
   * - N10
     - div_clk held high while stopped made each search window count one fall too many; cold
       starts never locked.
     - breaks cold start
     - The search allows the restart's fall; the model's divider takes the measured level.
     - Logic bench; model bench cold_start.
