// ----------------------------------------------------------------------------
// loop_cosim.sv    logic wrapper for d_cosim in the transistor loop
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module fretick_cosim #(
    parameter int  COARSE   = 8,
    parameter int  ICODE    = 512,
    parameter int  NDIV     = 20,
    parameter int  ACQUIRE  = 'h0099,
    parameter int  LEAVE    = 'h0388,
    parameter int  INTERMEDIATE = 'h0888,
    parameter int  TRACK    = 'h0044,
    parameter real RESET_NS = 0.1
) (
    input  wire [1:0]  din,
    output wire [20:0] dout
);

    // ------------------------------------------------------------------------
    // Nets
    // ------------------------------------------------------------------------
    wire [3:0]  coarse;
    wire [5:0]  fine;
    wire [3:0]  frac;
    wire [3:0]  p;
    wire        run;
    wire        pd;
    wire        load;
    wire [15:0] read_data;

    assign dout = {run, pd, load, p, frac, fine, coarse};

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------
    // An adc_bridge input between its two thresholds arrives as unknown, and
    // 1, x, 0 would clock the logic twice on one fall. Each input keeps its
    // last known level instead, so an edge counts once, where it leaves the
    // band.
    logic ref_clk = 1'b0;
    logic late    = 1'b1;

    always @(din) begin
        if (din[0] === 1'b0 || din[0] === 1'b1)
            ref_clk = din[0];
        if (din[1] === 1'b0 || din[1] === 1'b1)
            late = din[1];
    end

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------
    // Asserted just after time zero by a real edge, because an initial value
    // alone triggers no asynchronous reset, and held over the first values
    // from the bridges.
    logic rst_n   = 1'b1;
    logic tracing = 1'b0;

    initial begin
        #(RESET_NS / 100.0) rst_n = 1'b0;
        #(RESET_NS) rst_n = 1'b1;
        tracing = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Register writes
    // ------------------------------------------------------------------------
    localparam logic [3:0] ADDRESS_CONTROL = 4'h0;
    localparam logic [3:0] ADDRESS_DIVIDER = 4'h1;
    localparam logic [3:0] ADDRESS_CODES   = 4'h2;
    localparam logic [3:0] ADDRESS_ACQUIRE = 4'h3;
    localparam logic [3:0] ADDRESS_LEAVE   = 4'h4;
    localparam logic [3:0] ADDRESS_INTERMEDIATE = 4'h5;
    localparam logic [3:0] ADDRESS_TRACK   = 4'h6;
    localparam logic [2:0] DONE            = 3'd7;

    // Writes of reset values are skipped to save windows. A run started in
    // lock presets every gear to the values it is to run in.
    localparam logic [6:0] NEEDED = {1'b1, 1'b1, TRACK != 'h0044, INTERMEDIATE != 'h0888,
                                     LEAVE != 'h0388, ACQUIRE != 'h0099, NDIV != 20};

    function automatic logic [2:0] next_step(input logic [2:0] from);
        next_step = DONE;
        for (int k = 6; k >= 0; k--)
            if (k >= int'(from) && NEEDED[k])
                next_step = 3'(k);
    endfunction

    logic [2:0]  step;
    logic        write_enable;
    logic [3:0]  address;
    logic [15:0] write_data;

    always_comb begin
        write_enable = 1'b1;
        case (step)
            3'd0: begin
                address    = ADDRESS_DIVIDER;
                write_data = 16'(NDIV);
            end
            3'd1: begin
                address    = ADDRESS_ACQUIRE;
                write_data = 16'(ACQUIRE);
            end
            3'd2: begin
                address    = ADDRESS_LEAVE;
                write_data = 16'(LEAVE);
            end
            3'd3: begin
                address    = ADDRESS_INTERMEDIATE;
                write_data = 16'(INTERMEDIATE);
            end
            3'd4: begin
                address    = ADDRESS_TRACK;
                write_data = 16'(TRACK);
            end
            3'd5: begin
                address    = ADDRESS_CODES;
                write_data = {2'b00, 4'(COARSE), 10'(ICODE)};
            end
            3'd6: begin
                address    = ADDRESS_CONTROL;
                write_data = 16'h0003;
            end
            default: begin
                write_enable = 1'b0;
                address      = ADDRESS_CONTROL;
                write_data   = 16'h0000;
            end
        endcase
    end

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            step <= next_step(3'd0);
        else if (step != DONE)
            step <= next_step(step + 3'd1);

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------
    fretick_logic logic_core (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .late         (late),
        .div_clk      (1'b0),
        .write_enable (write_enable),
        .address      ({1'b0, address}),
        .write_data   (write_data),
        .read_data    (read_data),
        .coarse       (coarse),
        .fine         (fine),
        .frac         (frac),
        .p            (p),
        .run          (run),
        .pd           (pd),
        .load         (load),
        .lock         (),
        .realign      ()
    );

    // ------------------------------------------------------------------------
    // Trace
    // ------------------------------------------------------------------------
    // Each line is strobed after the fall's updates and flushed at the next
    // rise, so that a run stopped early still leaves its trace.
    integer trace;

    initial begin
        trace = $fopen("logic_trace.txt", "w");
        $fdisplay(trace, "time_ns late I P out fine frac gear run");
        $fflush(trace);
    end

    always @(negedge ref_clk)
        if (tracing)
            $fstrobe(trace, "%0.3f %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, late,
                     logic_core.integral, logic_core.proportional, logic_core.out, fine, frac,
                     logic_core.gear, run);

    always @(posedge ref_clk)
        $fflush(trace);

endmodule
