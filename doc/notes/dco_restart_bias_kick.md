<!-- ---------------------------------------------------------------------------
dco_restart_bias_kick.md    restart switch that kicked the leg bias
---------------------------------------------------------------------------- -->
# Restart switch that kicked the leg bias

## 1. Failure

The first restart schemes cut stage 1 at the sources of its enable devices, first by a footer
under the n enables and then by a header over the p enables. On a restart at typ (scratch deck,
c = 5, f = 31) the first period was 1197 ps, the period rose to 1363 ps within five cycles and
took about 30 cycles to settle back near 1210 ps. A third scheme, which switched the enable gates
of stage 1 between the bias and the rail, took 5 to 7 ns from the reference edge to the first
osc rise.

## 2. Cause

While the ring is stopped, the common source node of the cut enables floats and settles near a
threshold below the bias. When the switch closes, that node jumps to the rail and couples through
the gate capacitance of every enable device of the stage into vbn or vbp. The enables run near
threshold and are wide, so the bias lines carry about a picofarad, and a jump of 50 to 90 mV on
them recovers only at the bandwidth of the bias. Switching the enable gates themselves has the
same recharge of a large line through a pass device.

## 3. Fix

The restart switch (XMcut) now sits between ring1 and the drains of the stage 1 n inputs, so no
enable device changes its terminal voltages when the ring is released, and XMstop holds ring1
high while it is stopped. The leg bias current was raised fourfold (dco_bias), which shortened
the remaining settling after a restart to about ten DCO cycles.
