// ----------------------------------------------------------------------------
// model_divider.sv    real-number divider of modulus 16 + p
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

module model_divider
    import model_files::*;
#(
    parameter      PARAMS   = "",      // model_params.txt, or
    parameter real DELAY_PS = -1.0,    // the delay itself, for the settling run,
    parameter int  STOPPED  = -1       // with the level while stopped
) (
    input  logic       osc,
    input  logic [3:0] p,
    input  logic       run,
    input  logic       realign,
    input  logic       ref_late,
    output logic       div_clk
);

    localparam real FS_PER_PS = 1.0e3;

    real  delay;
    logic stopped;

    // One of the two sources, never a default
    initial begin
        real level;
        if (PARAMS != "" && (DELAY_PS >= 0.0 || STOPPED >= 0))
            $fatal(1, "model_divider: both PARAMS and DELAY_PS or STOPPED given");
        if (PARAMS != "") begin
            delay = parameter_value(PARAMS, "divider_delay_ps") * FS_PER_PS;
            level = parameter_value(PARAMS, "divider_stopped_level");
        end else begin
            delay = DELAY_PS * FS_PER_PS;
            level = real'(STOPPED);
        end
        if (delay < 0.0)
            $fatal(1, "model_divider: divider delay below zero or not given (%s)", PARAMS);
        if (level != 0.0 && level != 1.0)
            $fatal(1, "model_divider: stopped level %g is neither 0 nor 1 (%s)", level, PARAMS);
        stopped = (level == 1.0);
        div_clk <= stopped;
    end

    // ------------------------------------------------------------------------
    // Count
    // ------------------------------------------------------------------------
    // Both osc edges are counted, so that an odd modulus still gives 50 %
    // duty. The count is held one edge before zero while run = 0, so that
    // the rise that starts the ring opens the first window and the first
    // divided rise comes N = 16 + p cycles after it.
    // While run = 0 and while a realign holds the count, div_clk stays at
    // the divider's stopped level, from time zero. At the level high, as
    // the transistor divider holds it, div_clk falls once N / 2 cycles
    // after the restart, before the first divided rise.
    int edges   = -1;
    int modulus = 16;
    bit waiting = 1'b0;
    bit holding = 1'b0;

    always @(negedge run) begin
        edges   = -1;
        waiting = 1'b0;
        holding = 1'b0;
        div_clk <= #(delay) stopped;
    end

    // A realign pulse holds the count from the fall of ref_late to its next
    // rise, with the ring running. The count then restarts at the next osc
    // fall, as though a window had opened at the rise before it, so the
    // first divided rise comes N - 1 cycles after the osc rise that follows.
    // This is the divider's count flop, which moves only at osc falls.
    always @(negedge ref_late)
        if (realign === 1'b1 && run === 1'b1 && !waiting) begin
            holding = 1'b1;
            div_clk <= #(delay) stopped;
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
