<!-- ---------------------------------------------------------------------------
logic_first_crossing.md    acquisition left at the first sign change
---------------------------------------------------------------------------- -->
# Acquisition left at the first sign change

A schedule that left acquisition at the first sign change of the decisions missed lock in every
run where the start phase and the frequency error point the same way (codes fast with the edge
late, or slow with the edge early). In the gear-tuning sweep (model/tune/run_tune.py with LEAVE
= 0x120, model) 96 of 192 runs had no lock within 56 cycles.

The cause is that the phase crosses zero after three or four windows, driven by the frequency
error, while the integral has moved those windows the wrong way. The intermediate kick is then
below the drift, and the phase runs away by several hundred picoseconds before Ki can catch up.

Acquisition now ends only at a sign change that closes a run of at least 8 equal decisions, or on
3 sign changes in 8 decisions. The worst lock of the sweep is cycle 29 with these values.
