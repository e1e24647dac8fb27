// ----------------------------------------------------------------------------
// divider.sv    real-number divider of modulus 16 + p
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

module behavioural_divider #(
    parameter real DELAY_PS = 150.0
) (
    input  logic       osc,
    input  logic [3:0] p,
    input  logic       run,
    output logic       div_clk
);

    localparam real FS_PER_PS = 1.0e3;

    // ------------------------------------------------------------------------
    // Count
    // ------------------------------------------------------------------------
    // Both osc edges are counted, so that an odd modulus still gives 50 %
    // duty. The count is held one edge before zero while run = 0, so that
    // the rise that starts the ring opens the first window and the first
    // divided rise comes N = 16 + p cycles after it.
    int edges   = -1;
    int modulus = 16;

    initial div_clk = 1'b0;

    always @(negedge run) begin
        edges = -1;
        div_clk <= #(DELAY_PS * FS_PER_PS) 1'b0;
    end

    always @(posedge osc or negedge osc)
        if (run === 1'b1) begin
            edges = edges + 1;
            if (edges == 2 * modulus) begin
                edges = 0;
                div_clk <= #(DELAY_PS * FS_PER_PS) 1'b1;
            end else if (edges == modulus)
                div_clk <= #(DELAY_PS * FS_PER_PS) 1'b0;

            // modulus taken at the start of each window
            if (edges == 0) begin
                if ((^p) === 1'bx)
                    $fatal(1, "behavioural_divider: unknown modulus at %0t", $time);
                modulus = 16 + int'(p);
            end
        end

endmodule
