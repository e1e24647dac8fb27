<!-- ---------------------------------------------------------------------------
behavioural_loop_lock.md    late lock of the loop on the behavioural DCO
---------------------------------------------------------------------------- -->
# Late lock of the loop on the behavioural DCO

## 1. Failure

The loop runs in this note use the behavioural DCO and divider with the receiver and detector as
schematics. The loop closed on the behavioural DCO and divider, with the transistor receiver and
detector, first did not lock at all. The run (benches/loop_behav.py at typ, synthetic table, 56
reference cycles, 100 steps a DCO cycle) settled with the divided edge between 126 and 192 ps late,
and its last 4-cycle mean was 178.4 ps. The integral ended between 510 and 516, about the lock code
of 513, so the frequency was found and only the phase was off. With the revised detector block the
same run locks at cycle 48, beyond the 40 cycles of the specification. From cycle 25 on, the phase
error stays between -10.5 and +31.7 ps and its 4-cycle mean between 1.3 and 28.9 ps, which passes 25
ps at cycles 45 to 47.

## 2. Cause

The loop settles where the detector's decision changes sign, and that point was not at zero phase
error. A transient of the receiver and detector alone in the loop's setting (reference through 50
ohm and 1 pF, div_clk from a kit buffer into 5 fF, typ) stepped the divided edge from one reference
cycle to the next. The first detector gave late only beyond +149 to +179 ps, the revised one beyond
+10 to +20 ps, in both sweep directions. The detector's budget is 3 ps (Fretick architecture,
section 2). The tracking gear's limit cycle of about 15 ps either side of that point then carries
the 4-cycle mean past 25 ps.

## 3. Fix

Nothing in the behavioural blocks or the bench moves the decision point. With the DCO bench's period
table at typ (schematic, fine step 1.76 ps at the lock code 584 of band 4), a restart latency of 737
ps and the dither cell taken as one fine step, the same detector gives lock at cycle 32
(benches/loop_behav.py at typ, 56 cycles, 100 steps a DCO cycle). Its 4-cycle mean is 25.03 ps at
cycle 31, so that run meets 40 cycles with no margin. Lock within 40 cycles with margin waits for a
detector whose offset in the loop's setting meets its budget.
