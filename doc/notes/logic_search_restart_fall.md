<!-- ---------------------------------------------------------------------------
logic_search_restart_fall.md    band search counted one divided fall too many
---------------------------------------------------------------------------- -->
# Band search counted one divided fall too many

## 1. Failure

The transistor divider holds div_clk high while run is low, and the band search counted falls of
div_clk as though it were low. After each restart div_clk falls once, about N / 2 osc cycles in,
before the first divided rise, so every search window counted one fall more than the divided
rises it held, and a trial up to one divided period slow over the window read fast: 6.25 % of
frequency in the 16-cycle windows and 0.8 % in the 128-cycle window.

With the model's divider held high while run is low, as the transistor divider holds it, the
logic bench failed 26 checks (2026-12-24 16:39 UTC, model): no cold start at N = 16, 20 or 24
locked within 1200 reference cycles (last 4-cycle mean phase error −10.4 ns at N = 16 and −7.5 ns
at N = 20), and a target 1 % faster than band 15 at fine 0 closed the loop without err_range. The
model bench at typ (started 2026-12-24 16:34 UTC, model on the schematic's figures) gave
cold_start 30.367 µs, no cold start locking in its 30 µs runs, and no relock figure. The sequence
bench of the RTL tests with div_clk held high found no cold start in its sweep of 135 cases
(`python3 model/tune/run_relock.py`, 16:37 UTC, model).

## 2. Cause

The search was written for a divider that drives div_clk low while stopped, as the model's and
the sequence bench's dividers did. The transistor divider's stop signal pulls retime low, so
div_clk goes to the supply 0.74 ns after run falls and stays there (a divider-only deck at typ
with osc from a pulse source through 200 Ω, schematic, reported with the fault and not rerun
here). No bench compared the two:
the model's divider set its own level, the loop decks tie the co-simulated logic's div_clk to 0,
so no search ran against the transistor divider, and the divider's own checks read only the
ratio while the ring runs.

## 3. Fix

The search now takes a trial as fast when the count holds the window's falls and the one fall
that ends the stopped level (Fretick registers, section 6). The divider is unchanged: to hold
div_clk low it would need a load state in the other half of its cycle, since a forced level that
disagrees with the load state gives an edge at the restart's first clock, and any change there
moves the restart latency that the replica copies and every restart and wake row.

The model's divider takes the level from its parameters, divider_stopped_level, measured by the
model bench on the restart deck's div_clk up to the rise of run and by the loop bench on its local
DCO deck; it holds that level from time zero, while run is low and while a realign holds the
count. The divider's block bench prints the level: 1 at N = 16, 20 and 24 at typ, slow, fast,
slow_bcs and fast_wcs (corner_run.sh, 2026-12-24 16:26 to 16:39 UTC, schematic). The sequence
bench holds div_clk high while run is low. The logic bench has targets 1 % beyond either end of
the bands, which must end in err_range.

After the fix the logic bench passed every check (16:39 UTC, model). The model on the files that
the model bench wrote at typ gave cold_start 10.535 µs and relock 5.5 cycles (16:40 UTC, model),
the figures of the CI run started 2026-12-24 04:20 UTC at typ. The sequence bench's sweep gave a
worst cold start of 464 reference cycles, a worst relock of 6 cycles and a worst trimmed restart
error of 2.1 ps (16:37 UTC, model), the same as with the old search and div_clk held low.
