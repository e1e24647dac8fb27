// ----------------------------------------------------------------------------
// rtl_reset_stub.sv    logic stand-in with seven unknown outputs
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// fine is a register that no reset reaches and lock is never driven, so
// the reset test must count exactly 6 + 1 unknown bits.
module fretick_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        late,
    input  logic        div_clk,
    input  logic        write_enable,
    input  logic [4:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,
    output logic [3:0]  coarse,
    output logic [5:0]  fine,
    output logic [3:0]  frac,
    output logic [3:0]  p,
    output logic        run,
    output logic        pd,
    output logic        load,
    output tri          lock,
    output logic        realign
);

    always_ff @(negedge ref_clk)
        fine <= fine + 6'd1;

    assign read_data = {write_data[15:1], late ^ div_clk ^ write_enable ^ rst_n ^ (|address)};
    assign coarse    = 4'd8;
    assign frac      = 4'd0;
    assign p         = 4'd4;
    assign run       = 1'b0;
    assign pd        = 1'b0;
    assign load      = 1'b0;
    assign realign   = 1'b0;

endmodule
