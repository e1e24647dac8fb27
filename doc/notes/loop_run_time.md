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

## 4. Critical path of the bench

The transistor run waits for the band search, the band's ends, the local table and the start run,
and every other run of the bench goes beside that chain on the second ngspice process. The
transistor run's own length is set by its 2 + 16 cycles at 200 steps a cycle, so the bench now
shortens the chain ahead of it.

- The band search probes two bands at once and splits the bands left into three parts, so 16
  bands take three rounds in place of four. It finds the same band as the old one-probe search for
  every band (unit test).
- A round with one probe, the last of most searches, runs the ends of the probed band beside the
  probe. When the probe finds that band, its ends are already read, and otherwise the ends of the
  band below run next as before.
- The code latency deck of the step run's model (section 5) runs on the second process ahead of
  the settling runs.
- Each run writes its own copy of the ngspice start file and renames it, because two runs now
  start at once in one folder.

The transistor run's deck was searched for work that does not change its figures. It saves 9
vectors and writes them once at the end (15.8 MB for 80,720 time points), and its only options
are the corner header's seed and trap. The KLU solver took 46.5 s against 44 s for the default
solver on one band search deck at typ (scratch run, 2026-12-22 20:25 UTC, schematic), so the deck
is unchanged.

The table compares the bench at typ before and after the change, three runs of
`signoff sim signoff/fretick.toml loop --corner typ` on the schematic, started 2026-12-22 20:22:45
UTC (before), 21:03:47 UTC (two-probe search only) and 22:14:13 UTC (the whole change). Other
helpers' runs held the machine's load average between 3.8 and 8.3 on 8 cores through all three.

| Part | Before | Search only | Whole change |
|---|---|---|---|
| Band search and ends | 179 s and 61 s, 5 runs one at a time | 145 s and 72 s | 160 s together, ends beside the last probe |
| Local table | 156 s | 179 s | 181 s |
| Codes read after the start | 396 s | 396 s | 341 s |
| Start run | 255 s | 182 s | 157 s |
| Transistor run (260,482 iterations in each) | 1429 s | 1372 s | 1340 s |
| Step run (165,741 iterations in each) | 927 s | 811 s | 832 s |
| Whole bench | 2080 s | 1951 s | 1839 s |

Every figure that the three runs print is the same, apart from the wall times and the step run's
new code latency line. The search and the ends beside it took 80 s off the 240 s ahead of the
local table, and the rest of the difference came from the load, which moved single runs by 10 to
30 %. At typ and at slow (section 5) the last probe found its band, so its ends served. The
transistor run at 5.1 to 5.5 ms an iteration remains about 73 % of the bench, so the bench stays
near 30 minutes a corner on a loaded machine, and the start and transistor runs alone come to
about 25 minutes.

## 5. Code latency of the step run's model

The step run gave its model a code latency of 3 osc rises, the loop bench's constant, while the
model bench's code latency deck reads 2 at slow (CI run started 2026-12-22 16:49 UTC, schematic).
The step run now runs that deck at its own codes, coarse and the lock code's fine, and passes the
count to the model. At typ it reads 3 at band 5, fine 52, and the step figure is unchanged at 8.79 %
(second and third runs of section 4). The same step run's transistor response with the model rerun
at a latency of 2 gave 8.82 % (scratch rerun of model/run_model.py, 21:05 UTC, model). At slow the
deck reads 2 at band 9, fine 28, and step_error_pct is 2.63 % against 2.64 % with the model rerun at
3 (`signoff sim signoff/fretick.toml loop --corner slow`, started 2026-12-22 21:38:43 UTC, schematic
and model). That run took 1806 s, of which 391 s to the codes, 179 s for the start run and 1235 s
for the transistor run. Its last probe found band 9, so the band's ends ran beside it. Fast was not
run.

## 6. Model bench

The model bench ran its six ngspice runs one after the other. None of the detector, wake and code
latency decks takes another run's result, so the detector deck now runs beside the survey and the
wake and code latency decks beside the restart run, two runs at once. Its per-run notes give wall
time only, since overlapping runs leave no processor time for one run. The bench's closing note
gives the processor time of the whole bench (it was the figure model_cpu_s until it became a note).

The table gives the model bench at typ before and after, two runs of
`signoff sim signoff/fretick.toml model --corner typ` on the schematic, started 2026-12-22
20:55:36 UTC (a copy of the commit before the change) and 22:09:05 UTC, at the same load as in
section 4.

| Run | Before | After |
|---|---|---|
| Survey | 144 s | 165 s, beside the detector deck (24 s) |
| Local table | 62 s | 51 s |
| Restart | 76 s | 74 s, beside the wake (16 s) and code latency (30 s) decks |
| Detector, wake, code latency | 19, 16 and 34 s | beside the runs above |
| Whole bench (model_wall_s) | 365 s | 301 s |

Every figure that the two runs print is the same. The fault stage runs the bench again on a copy
with the detector's planted fault, and that stage was not run here.
