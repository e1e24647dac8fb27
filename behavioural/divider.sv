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
    input  logic       realign,
    input  logic       ref_late,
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
    bit holding = 1'b0;
    bit waiting = 1'b0;

    initial div_clk = 1'b0;

    always @(negedge run) begin
        edges   = -1;
        holding = 1'b0;
        waiting = 1'b0;
        div_clk <= #(DELAY_PS * FS_PER_PS) 1'b0;
    end

    // A realign pulse holds the count from the fall of ref_late to its next
    // rise, and the count restarts at the osc fall after that rise, as in the
    // divider's count flop.
    always @(negedge ref_late)
        if (realign === 1'b1 && run === 1'b1 && !waiting) begin
            holding = 1'b1;
            div_clk <= #(DELAY_PS * FS_PER_PS) 1'b0;
        end

    always @(posedge ref_late)
        if (holding) begin
            holding = 1'b0;
            waiting = 1'b1;
        end

    always @(posedge osc or negedge osc)
        if (run === 1'b1 && !holding && !(waiting && osc !== 1'b0)) begin
            if (waiting) begin
                waiting = 1'b0;
                edges   = 0;
                modulus = 16 + int'(p);
            end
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
