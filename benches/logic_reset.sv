// ----------------------------------------------------------------------------
// logic_reset.sv    reset test of the logic in Icarus
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_reset;

    localparam real T_REF    = 25.0;
    localparam real T_DIV    = 24.0;
    localparam int  HELD     = 8;
    localparam int  CYCLES   = 3000;
    localparam int  SEED     = 20261222;

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------
    logic        ref_clk      = 1'b0;
    logic        rst_n        = 1'b1;
    logic        late         = 1'b0;
    logic        div_clk      = 1'b0;
    logic        write_enable = 1'b0;
    logic [4:0]  address      = 5'h00;
    logic [15:0] write_data   = 16'h0000;
    wire  [15:0] read_data;
    wire  [3:0]  coarse;
    wire  [5:0]  fine;
    wire  [3:0]  frac;
    wire  [3:0]  p;
    wire         run;
    wire         pd;
    wire         load;
    wire         lock;
    wire         realign;

    fretick_logic logic_core (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .late         (late),
        .div_clk      (div_clk),
        .write_enable (write_enable),
        .address      (address),
        .write_data   (write_data),
        .read_data    (read_data),
        .coarse       (coarse),
        .fine         (fine),
        .frac         (frac),
        .p            (p),
        .run          (run),
        .pd           (pd),
        .load         (load),
        .lock         (lock),
        .realign      (realign)
    );

    wire [44:0] outputs = {read_data, coarse, fine, frac, p, run, pd, load, lock, realign};

    // ------------------------------------------------------------------------
    // Clocks and decisions
    // ------------------------------------------------------------------------
    // The divided clock runs free, a little fast, so that the band search
    // sees counts. Decisions are seeded random bits.
    int seed = SEED;

    always #(T_REF / 2.0) ref_clk = !ref_clk;
    always #(T_DIV / 2.0) div_clk = !div_clk;

    always @(posedge ref_clk)
        late <= #(3.0) 1'($random(seed) & 1);

    // ------------------------------------------------------------------------
    // Writes after reset
    // ------------------------------------------------------------------------
    // Start a search, then walk through the modes, so that every part of the
    // logic leaves its reset state.
    task automatic write_register(input logic [4:0] where, input logic [15:0] value);
        @(posedge ref_clk);
        write_enable <= 1'b1;
        address      <= where;
        write_data   <= value;
        @(posedge ref_clk);
        write_enable <= 1'b0;
        address      <= 5'h08;
    endtask

    // ------------------------------------------------------------------------
    // Unknown output bits
    // ------------------------------------------------------------------------
    // Every output bit that is x or z at any sample from the assertion of
    // reset on counts once.
    logic [44:0] unknown = '0;
    bit          watching = 1'b0;

    always @(negedge ref_clk or posedge ref_clk)
        if (watching)
            #(1.0) for (int i = 0; i < 45; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;

    initial begin
        int count;
        #(T_REF / 4.0) rst_n = 1'b0;
        #(0.1) watching = 1'b1;
        repeat (HELD) @(negedge ref_clk);
        #(T_REF / 4.0) rst_n = 1'b1;

        write_register(5'h0C, 16'hC841);
        write_register(5'h00, 16'h000F);
        repeat (400) @(negedge ref_clk);
        write_register(5'h00, 16'h002F);
        repeat (40) @(negedge ref_clk);
        write_register(5'h00, 16'h000B);
        repeat (40) @(negedge ref_clk);
        write_register(5'h00, 16'h001B);
        repeat (40) @(negedge ref_clk);
        write_register(5'h00, 16'h000B);
        write_register(5'h02, 16'h2200);
        write_register(5'h00, 16'h0003);
        write_register(5'h01, 16'h0011);
        write_register(5'h0D, 16'h0010);
        for (int a = 0; a < 32; a++)
            write_register(5'(a), 16'h0000);
        repeat (CYCLES) @(negedge ref_clk);

        count = 0;
        for (int i = 0; i < 45; i++)
            count = count + int'(unknown[i]);
        $display("reset_unknowns = %0d", count);
        $display("samples_cycles = %0d", CYCLES + HELD);
        $finish(0);
    end

endmodule
