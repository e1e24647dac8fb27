.. ----------------------------------------------------------------------------
.. design_review.rst    review findings on the plan and their cover
.. ----------------------------------------------------------------------------

=====================
Fretick design review
=====================

1. Findings
===========

The plan was reviewed before design work by engineers who had no part in it. Each finding below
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
     - Not yet covered (sequencer and model cold start).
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
     - Not yet covered (sequencer, modes and the logic bench).
   * - R7
     - One zero crossing in 16 windows declares lock during the overshoot.
     - false lock flag
     - Lock needs four sign changes in 16 windows and an integral that moves by at most 8 LSB.
     - Not yet covered (lock detector and model assertion).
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
     - Not yet covered (sequencer and lock detector).
   * - C3
     - After a restart the first divided edge can be 500 ps late or 750 ps early, more than a
       one-window offset can correct near either end of the fine range.
     - breaks relock
     - The trim is to cover only mismatch, with the detector's reference delayed through a
       replica of the restart and divider path, and relock is run at every N and near both ends
       of the fine range.
     - Not yet covered (restart trim and model relock).
   * - C4
     - The restart trim stops the ring after lock has been flagged, and a return from freeze
       restarts a ring that is clocking the PHY.
     - clock lost at the PHY
     - Lock stays low until the trim has finished, and a return from freeze realigns only the
       divider and leaves the ring running.
     - Not yet covered (restart trim and modes).
   * - C5
     - Fine bits that reach the DCO with skew at a binary carry (31 to 32) leave out part of the
       load for a fraction of a period, giving a period error of several picoseconds.
     - breaks cycle-to-cycle jitter
     - Fine bits retimed in matched flops at the DCO, with a skew limit.
     - Shown on the DCO with its earlier n-type fine bank, at typ (band 4, DCO bench deck with
       fine 31 and 32 in turn, schematic): with bit 5 100 ps late the period across the carry is
       13 ps shorter than with all bits together. Not rerun on the present p-type bank. Still
       open and listed, because the loop bench changes all bits at one instant.
