<!-- ---------------------------------------------------------------------------
loop_run_time.md    timed transistor loop run and the two-run form
---------------------------------------------------------------------------- -->
# Run time of the transistor loop

## 1. Timed run

Before the 56-cycle loop run was built, a two-cycle transistor loop run was timed at the slow
corner (ss, 1.14 V, 105 °C). The run was the loop bench's transistor run with two compared
reference cycles (`LOOP_LOCKED_CYCLES=2 signoff sim signoff/fretick.toml loop --corner slow`),
on one thread while five other ngspice runs shared the machine. The deck held the six blocks
(442 kit devices) and the 19 kit buffers of the logic's outputs (76 devices), 518 PSP devices in
all, with the logic in d_cosim and a maximum step of 6.25 ps (200 steps a DCO cycle).

The table gives what the run took.

| Quantity | Value |
|---|---|
| Simulated time | 63.4 ns, of which 53 ns with the ring running |
| Time points, Newton iterations | 10,268 and 31,792 |
| CPU time | 170 s, 5.3 ms an iteration |
| Ring running, per reference cycle | about 80 s |

A 56-cycle run at this step would take about 75 minutes a corner, and about 22 minutes at the 50
steps a cycle that frequency alone needs, which leaves no room for the 200 steps that the
cycle-to-cycle figure needs over its last 16 cycles. The step cannot be changed within one ngspice
transient. A source with breakpoints every 6.25 ps over the jitter span was tried first and made
ngspice cut each step tenfold after every breakpoint (884 points a DCO cycle in place of 200).

## 2. Consequence

The 56-cycle run exceeds 30 minutes a corner, so the loop bench runs the specification's two-run
form. The settling run closes the loop on the behavioural DCO, dither gate and divider, fitted
at the corner to the transistor DCO's measured periods, fine step, dither step and restart
latency, with the transistor receiver and detector and the logic in d_cosim. The transistor run
holds all six blocks on transistors for 2 + 16 reference cycles, started at the lock code with no
phase error and with every gear preset to the narrow values, so that the cycle-to-cycle figure
covers the last 16 cycles. It shows the divided count, the sign of every correction that can be
judged and the locked phase error. Each figure that the bench prints names its run.

## 3. Wall time of the bench

Every period that sets a code or fits the behavioural blocks is read at the transistor run's step
(200 steps a DCO cycle), which makes the code runs about eight times longer than at the old step.
The bench therefore runs two ngspice processes at once, one thread each: the step-halving check
beside the local period table, and the two settling runs beside the transistor run. The table
gives the parts of one run.

| Part | Wall time | Share |
|---|---|---|
| Coarse search, band ends, local table (one run at a time) | 12.0 min | DCO bench decks |
| Step-halving check at 200 and 400 steps | 4.1 min | beside the local table |
| Two settling runs | 10.0 and 10.7 min | beside the transistor run |
| Transistor start run (open loop, 1.3 cycles) | 6.2 min | 10,383 points, 30,081 iterations |
| Transistor run (2 + 16 cycles) | 38.1 min | 80,556 points, 257,919 iterations |
| Whole bench | 56.4 min | |

These come from the loop bench at typ (`signoff sim signoff/fretick.toml loop --corner typ`,
started 2026-12-22 05:41 UTC, schematic), with the machine's load average near 11 on 8 cores, so
one iteration of the transistor run took 8.9 ms against 5.3 ms in the timed run of section 1. At
that rate the bench fits neither the 45 minutes of CI nor its aim of 30. The transistor run alone
took 38 minutes, and at the timed run's 5.3 ms an iteration it would take about 23. The step was
not cut. The bench's timeout is 120 minutes so that a loaded machine still ends the run.
The bench's transistor run alone at slow, started by hand at 06:42 UTC from the codes of the slow
bench run, took 221 s for its start run and 1816 s for the 18 cycles, beside one other run of the
bench.

The step run of the row model_agreement (design note "Step run at 50 steps ran off its codes")
shares the transistor run's codes, logic and start run, and follows the two settling runs on the
second ngspice process, with its detector deck beside the local table. In the loop bench at typ
started 2026-12-22 15:42 UTC (schematic) its 11 cycles took 164,172 iterations and 523 s and
ended 2 s before the transistor run, so the transistor run still set the bench's wall time of
1319 s.
