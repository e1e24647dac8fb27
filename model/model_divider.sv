// ----------------------------------------------------------------------------
// model_divider.sv    real-number divider of modulus 16 + p
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

module model_divider
    import model_files::*;
#(
    parameter PARAMS = ""
) (
    input  logic       osc,
    input  logic [3:0] p,
    input  logic       run,
    input  logic       ref_clk,
    input  logic       realign,
    output logic       div_clk
);

    localparam real FS_PER_PS = 1.0e3;

    real delay;

    initial begin
        delay = parameter_value(PARAMS, "divider_delay_ps") * FS_PER_PS;
        if (delay < 0.0)
            $fatal(1, "model_divider: divider_delay_ps below zero in %s", PARAMS);
    end

    // ------------------------------------------------------------------------
    // Count
    // ------------------------------------------------------------------------
    // Both osc edges are counted, so that an odd modulus still gives 50 %
    // duty. The count is held one edge before zero while run = 0, so that
    // the rise that starts the ring opens the first window and the first
    // divided rise comes N = 16 + p cycles after it.
    int edges   = -1;
    int modulus = 16;
    bit waiting = 1'b0;

    initial div_clk = 1'b0;

    always @(negedge run) begin
        edges   = -1;
        waiting = 1'b0;
        div_clk <= #(delay) 1'b0;
    end

    // The rise of ref_clk within a realign pulse restarts the count alone,
    // with the ring running: the next osc rise opens a window, as after a
    // restart.
    always @(posedge ref_clk)
        if (realign === 1'b1 && run === 1'b1) begin
            waiting = 1'b1;
            div_clk <= #(delay) 1'b0;
        end

    always @(posedge osc or negedge osc)
        if (run === 1'b1 && !(waiting && osc !== 1'b1)) begin
            if (waiting) begin
                waiting = 1'b0;
                edges   = -1;
            end
            edges = edges + 1;
            if (edges == 2 * modulus) begin
                edges = 0;
                div_clk <= #(delay) 1'b1;
            end else if (edges == modulus)
                div_clk <= #(delay) 1'b0;

            // modulus taken at the start of each window
            if (edges == 0) begin
                if ((^p) === 1'bx)
                    $fatal(1, "model_divider: unknown modulus at %0t", $time);
                if (p > 4'd8)
                    $error("model_divider: p = %0d at %0t gives N above 24", p, $time);
                modulus = 16 + int'(p);
            end
        end

endmodule
