<!-- ---------------------------------------------------------------------------
logic_reset_edge.md    reset that never reached the flops
---------------------------------------------------------------------------- -->
# Reset that never reached the flops

The first run of the gear-tuning bench had unknown codes throughout, and the DCO model read fine
code 0 from them, so the phase drifted by about 960 ps a window.

The bench declared its reset low in the declaration (an initial value) and then drove it low
again. Neither is a falling edge, so the asynchronous reset of the logic never acted and its
flops kept unknown values.

The benches and the co-simulation wrapper now start with reset high and drive it low by an edge
just after time zero. The reset test of the stand-in run checks that no output bit is unknown at
any fall.
