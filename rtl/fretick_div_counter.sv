// ----------------------------------------------------------------------------
// fretick_div_counter.sv    divided-edge Gray counter and synchroniser
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module fretick_div_counter (
    input  logic       div_clk,
    input  logic       ref_clk,
    input  logic       rst_n,
    output logic [7:0] count
);

    // ------------------------------------------------------------------------
    // Gray counter on div_clk
    // ------------------------------------------------------------------------
    logic [7:0] binary;
    logic [7:0] gray;

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) begin
            binary <= 8'd0;
            gray   <= 8'd0;
        end else begin
            binary <= binary + 8'd1;
            gray   <= (binary + 8'd1) ^ ((binary + 8'd1) >> 1);
        end

    // ------------------------------------------------------------------------
    // Two-flop synchroniser on the fall of ref_clk
    // ------------------------------------------------------------------------
    // The only crossing of the logic. One bit of the Gray code moves at a
    // time, so a sample taken during a divided edge reads the old or the new
    // count and nothing else.
    logic [7:0] gray_meta;
    logic [7:0] gray_sync;

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            gray_meta <= 8'd0;
            gray_sync <= 8'd0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end

    // Gray to binary
    always_comb
        for (int i = 0; i < 8; i++)
            count[i] = ^(gray_sync >> i);

endmodule
