// ----------------------------------------------------------------------------
// rtl_regs_tb.sv    register port writes, refusals and read-back
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module rtl_regs_tb;

    localparam real T_REF = 25.0;

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------
    logic        ref_clk      = 1'b0;
    logic        rst_n        = 1'b1;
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

    fretick_logic logic_core (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .late         (1'b1),
        .div_clk      (1'b0),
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
        .realign      ()
    );

    always #(T_REF / 2.0) ref_clk = !ref_clk;

    // ------------------------------------------------------------------------
    // Port
    // ------------------------------------------------------------------------
    task automatic write_register(input logic [4:0] where, input logic [15:0] value);
        @(posedge ref_clk);
        write_enable <= 1'b1;
        address      <= where;
        write_data   <= value;
        @(posedge ref_clk);
        write_enable <= 1'b0;
    endtask

    task automatic read_register(input string label, input logic [4:0] where);
        @(posedge ref_clk);
        address <= where;
        #1;
        $display("read %s %h", label, read_data);
    endtask

    task automatic show_outputs(input string label);
        @(posedge ref_clk);
        $display("outputs %s run %b p %0d coarse %0d fine %0d frac %0d", label, run, p, coarse,
                 fine, frac);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        #1 rst_n = 1'b0;
        #(T_REF) rst_n = 1'b1;

        // reset values
        for (int a = 0; a < 16; a++)
            read_register($sformatf("reset_%h", a[3:0]), a[3:0]);
        show_outputs("reset");

        // divider range
        write_register(4'h1, 16'd25);
        read_register("n_25", 4'h1);
        read_register("status_after_25", 4'h8);
        write_register(5'h08, 16'h0008);
        read_register("status_cleared", 4'h8);
        write_register(4'h1, 16'd16);
        read_register("n_16", 4'h1);
        show_outputs("n_16");
        write_register(4'h1, 16'd24);
        read_register("n_24", 4'h1);
        show_outputs("n_24");
        write_register(4'h1, 16'd15);
        read_register("n_15", 4'h1);
        read_register("status_after_15", 4'h8);
        write_register(5'h08, 16'h0008);

        // gear fields
        write_register(4'h3, 16'h00DE);
        read_register("acquire_ki_3", 4'h3);
        write_register(4'h3, 16'h005E);
        read_register("acquire_valid", 4'h3);
        write_register(4'h4, 16'h0295);
        read_register("leave_window_9", 4'h4);
        write_register(4'h4, 16'h0335);
        read_register("leave_changes_3_of_3", 4'h4);
        write_register(4'h4, 16'h0265);
        read_register("leave_valid", 4'h4);
        write_register(4'h5, 16'h0AC6);
        read_register("intermediate_ki_3", 4'h5);
        write_register(4'h5, 16'h0A86);
        read_register("intermediate_valid", 4'h5);
        write_register(4'h6, 16'h0341);
        read_register("track_m_8", 4'h6);
        write_register(4'h6, 16'h0241);
        read_register("track_valid", 4'h6);
        read_register("status_after_gears", 4'h8);
        write_register(5'h08, 16'h0008);

        // codes and mode
        write_register(4'h2, {2'b00, 4'd11, 10'd300});
        read_register("codes", 4'h2);
        read_register("out", 4'h9);
        show_outputs("codes");
        write_register(4'h9, 16'h0000);
        read_register("out_after_write", 4'h9);
        write_register(4'h0, 16'h0003);
        read_register("control", 4'h0);
        read_register("status_running", 4'h8);
        show_outputs("running");
        $finish(0);
    end

endmodule
