// ----------------------------------------------------------------------------
// fretick_div_counter.sv    divided-edge Gray counters and synchronisers
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module fretick_div_counter (
    input  logic       div_clk,
    input  logic       ref_clk,
    input  logic       rst_n,
    output logic [7:0] count,
    output logic [7:0] rise_count
);

    // ------------------------------------------------------------------------
    // Counted edges
    // ------------------------------------------------------------------------
    // The band search counts falls, so that a fall read at a fall of ref_clk
    // tells on which side of the reference rise before it the divided rise
    // came, within the divider's duty error. The divider holds div_clk high
    // while run = 0, and the search allows for the one fall that ends that
    // level after a restart. In lock a divided fall meets the fall of
    // ref_clk at which the count is sampled, so the lock detector counts
    // rises, which lie half a reference period away.
    logic [7:0] counts [2];

    assign count      = counts[0];
    assign rise_count = counts[1];

    for (genvar side = 0; side < 2; side++) begin : counter
        logic       counted_clk;
        logic [7:0] binary;
        logic [7:0] gray;
        logic [7:0] gray_meta;
        logic [7:0] gray_sync;

        assign counted_clk = (side == 1) ? div_clk : ~div_clk;

        // Gray counter
        always_ff @(posedge counted_clk or negedge rst_n)
            if (!rst_n) begin
                binary <= 8'd0;
                gray   <= 8'd0;
            end else begin
                binary <= binary + 8'd1;
                gray   <= (binary + 8'd1) ^ ((binary + 8'd1) >> 1);
            end

        // Two-flop synchroniser on the fall of ref_clk
        // One bit of the Gray code moves at a time, so a sample taken during
        // a divided edge reads the old or the new count and nothing else.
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
                counts[side][i] = ^(gray_sync >> i);
    end

endmodule
