<!-- ---------------------------------------------------------------------------
logic_bridge_unknown.md    reference edge clocked the logic twice
---------------------------------------------------------------------------- -->
# Reference edge clocked the logic twice

In a d_cosim check deck with a reference edge of 4 ns and an adc_bridge with thresholds at 0.48
and 0.72 V, the wrapper's trace had two lines for every fall of ref_clk, 0.8 ns apart, and the
integral moved twice a window.

Between its two thresholds the bridge passes an unknown value. The falling edge then reaches the
logic as 1, x, 0, and both steps are negative edges in Verilog, so every flop on the fall was
clocked twice. The register writes were taken twice in the same way.

The wrapper now keeps the last known level of each input while it is unknown, so an edge counts
once, where it leaves the band. The same deck then gave one trace line a fall, and the stand-in
run checks this with edges that pass through an unknown value.
