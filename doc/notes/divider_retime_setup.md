<!-- ---------------------------------------------------------------------------
divider_retime_setup.md    late and extra div_clk edges at 1.2 GHz slow
---------------------------------------------------------------------------- -->
# Late and extra div_clk edges at 1.2 GHz slow

## 1. Failure

At the slow corner and 1.2 GHz (scratch bench, N = 16 and 24), div_clk rose one osc cycle late
at N = 16 (1.03 ns after osc rise N instead of about 0.2 ns), and at N = 24 it carried a second,
one-cycle pulse in every divided period. Typ and fast were correct.

## 2. Cause

The retime flop samples a function of state2, state3, mod3 and state4_bar at every osc rise.
state4 changes after a ripple through four cells and the run gate of the cell 3 clock, 728 ps
after the osc rise at slow, and state4_bar about 60 ps later. With a period of 833 ps the retime
sampled that function while it was still settling.

## 3. Fix

The run gate was removed from the clock of cell 3. The load state of cells 3 and 4 is now held by
forcing their precharged nodes while run is low, with the first-stage node below each forced high
node held low, so no forcing device fights the circuit. Cells 2 to 4 were doubled in width, which
costs about 0.01 mW. The rerun (same bench, slow, 1.2 GHz) gives state4 at 572 to 597 ps after the
osc rise, the first div_clk rise after exactly N cycles, and 195 ps from osc rise to div_clk at
N = 16 and 24.
