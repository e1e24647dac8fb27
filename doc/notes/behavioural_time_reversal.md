<!-- ---------------------------------------------------------------------------
behavioural_time_reversal.md    time reversal in the co-simulation
---------------------------------------------------------------------------- -->
# Time reversal in the co-simulation

## 1. Failure

The loop runs in this note use the behavioural DCO and divider with the receiver and detector as
schematics. With 50 time steps a DCO cycle (loop_behav.py at typ, synthetic table, 12 reference
cycles), the ngspice log held nine lines "Error: time reversal ... in Icarus Shim VPI", each a few
picoseconds back, and the run was failed by its error check. With 200 steps a cycle the same run
gave none.

## 2. Cause

d_cosim delivers an output later than the time at which Icarus made it by its delay parameter. When
that delay is shorter than the time step, a divided edge made inside a step cuts the step back. The
shortened step can then find an input edge, here the fall of ref_clk, that lies before the time
Icarus has already reached. Both clocks have 50 % duty, so near lock the fall of div_clk comes
within a step of the fall of ref_clk on many cycles.

## 3. Fix

The d_cosim delay is set to twice the largest time step, so an output never cuts a step and no input
can come in behind the logic's time. The divided edge reaches the detector later by that fixed
delay, which the placement of the reference from the open-loop start run takes in. The rerun
(loop_behav.py at typ, synthetic table, 12 cycles, 50 steps a cycle) logged no reversal.
