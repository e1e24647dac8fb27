// ----------------------------------------------------------------------------
// rtl_cosim_tb.sv    stand-in loop driving the co-simulation wrapper
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module rtl_cosim_tb;

    localparam real T_REF  = 25.0;
    localparam real FIRST  = 5.0;
    localparam real DETECT = 3.0;
    localparam real BAND   = 0.5;

    // ------------------------------------------------------------------------
    // Wrapper
    // ------------------------------------------------------------------------
    // The wrapper is a second root, as under d_cosim, so that its presets are
    // set by -P fretick_cosim.NAME, and its input is driven from here.
    logic        ref_clk = 1'b0;
    logic        ref_pin = 1'b0;
    logic        late    = 1'b1;
    wire  [20:0] dout    = fretick_cosim.dout;

    assign fretick_cosim.din = {late, ref_pin};

    // ------------------------------------------------------------------------
    // Decisions
    // ------------------------------------------------------------------------
    // The divider is held until the release, so the detector reads late there.
    // window is -1 before the release, 0 from the release rise (a decision
    // the logic must ignore), then k from the rise of pattern decision k.
    string pattern;
    int    window;

    always @(posedge ref_clk) begin
        if (window >= 0)
            window = window + 1;
        else if (dout[20])
            window = 0;
        if (window >= 1 && window <= pattern.len())
            late <= #(DETECT) (pattern[window - 1] == "L");
        else
            late <= #(DETECT) 1'b1;
    end

    // ------------------------------------------------------------------------
    // Outputs at each fall
    // ------------------------------------------------------------------------
    wire       run    = dout[20];
    wire [3:0] p      = dout[17:14];
    wire [3:0] frac   = dout[13:10];
    wire [5:0] fine   = dout[9:4];
    wire [3:0] coarse = dout[3:0];

    always @(negedge ref_clk)
        $strobe("fall %0.3f %b %b %b %b %b %0d", $realtime, run, p, coarse, fine, frac, window);

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    // With +unknown each edge at the wrapper's pin passes through x for BAND
    // ns, as an adc_bridge input does between its thresholds. The stand-in
    // itself runs on the clean reference.
    int falls;
    bit unknown;

    task automatic edge_to(input logic level);
        if (unknown) begin
            ref_pin = 1'bx;
            #(BAND);
        end
        ref_pin = level;
        ref_clk = level;
    endtask

    initial begin
        window = -1;
        if (!$value$plusargs("pattern=%s", pattern))
            pattern = "";
        if (!$value$plusargs("falls=%d", falls))
            falls = 8;
        unknown = $test$plusargs("unknown");
        #(FIRST);
        repeat (falls) begin
            edge_to(1'b1);
            #(T_REF / 2.0);
            edge_to(1'b0);
            #(T_REF / 2.0);
        end
        $finish(0);
    end

endmodule
