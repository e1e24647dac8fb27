<!-- ---------------------------------------------------------------------------
logic_gear_same_window.md    new gear applied in its own window
---------------------------------------------------------------------------- -->
# New gear applied in the window that selects it

With the values of a new gear applied already in the window of the decision that selects it, the
phase overshot by 40 to 60 ps after the long acquisition run and the worst lock of the gear-tuning
sweep stayed above 30 cycles (model).

The codes move half a window after each decision, so the last acquisition kick still acts on the
first half of the next window while the phase crosses zero. Replacing it at once by the small
intermediate kick left nothing to brake the crossing.

A new gear now applies from the window after the decision that selects it. The last acquisition
kick then brakes the phase as it crosses, and the sweep locks by cycle 29.
