// ----------------------------------------------------------------------------
// dither_gate.sv    first-order sigma-delta of the dither cell
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

module behavioural_dither_gate (
    input  logic       osc,
    input  logic [3:0] frac,
    input  logic       run,
    output logic       dith
);

    // ------------------------------------------------------------------------
    // Accumulator
    // ------------------------------------------------------------------------
    // The carry of each osc rise is dith for the DCO cycle that begins there,
    // so frac of every 16 cycles carry the dither cell.
    logic [3:0] accumulator = 4'd0;

    initial dith = 1'b0;

    always_ff @(posedge osc or negedge run)
        if (!run)
            {dith, accumulator} <= 5'd0;
        else
            {dith, accumulator} <= {1'b0, accumulator} + {1'b0, frac};

endmodule
