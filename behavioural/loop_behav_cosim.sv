// ----------------------------------------------------------------------------
// loop_behav_cosim.sv    logic with behavioural DCO and divider for d_cosim
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

// The oscillator and divider run inside the logic's own Icarus instance,
// because two Icarus d_cosim instances in one ngspice process may share
// libvvp state.
module fretick_behav_cosim #(
    parameter int    COARSE           = 8,
    parameter int    ICODE            = 512,
    parameter int    NDIV             = 20,
    parameter        TABLE            = "",
    parameter real   DITHER_LSB       = 1.0,
    parameter real   LATENCY_PS       = 200.0,
    parameter real   DIVIDER_DELAY_PS = 150.0,
    parameter int    DIVIDER_STOPPED  = 1
) (
    input  wire [1:0] din,
    output wire [1:0] dout
);

    // ------------------------------------------------------------------------
    // Nets
    // ------------------------------------------------------------------------
    wire        late    = din[1];
    wire        ref_clk = din[0];
    wire [20:0] codes;
    wire        run;
    wire        pd;
    wire        load;
    wire [3:0]  p;
    wire [3:0]  frac;
    wire [5:0]  fine;
    wire [5:0]  bank;
    wire [3:0]  coarse;
    wire        dith;
    wire        osc;
    wire        div_clk;

    assign {run, pd, load, p, frac, fine, coarse} = codes;
    assign dout = {run, div_clk};

    // ------------------------------------------------------------------------
    // Logic and its register writes
    // ------------------------------------------------------------------------
    fretick_cosim #(
        .COARSE (COARSE),
        .ICODE  (ICODE),
        .NDIV   (NDIV)
    ) logic_port (
        .din    (din),
        .dout   (codes)
    );

    // ------------------------------------------------------------------------
    // Oscillator, dither gate and divider
    // ------------------------------------------------------------------------
    // The settling run has no freeze, so realign is held low, and the divider
    // sees ref_clk in place of ref_late, which only times a realign.
    behavioural_dither_gate dither_gate (
        .osc     (osc),
        .fine_in (fine),
        .frac_in (frac),
        .load    (load),
        .run     (run),
        .f       (bank),
        .dith    (dith)
    );

    behavioural_dco #(
        .TABLE      (TABLE),
        .DITHER_LSB (DITHER_LSB),
        .LATENCY_PS (LATENCY_PS)
    ) dco (
        .coarse  (coarse),
        .fine    (bank),
        .dith    (dith),
        .run     (run),
        .ref_clk (ref_clk),
        .osc     (osc)
    );

    model_divider #(
        .DELAY_PS (DIVIDER_DELAY_PS),
        .STOPPED  (DIVIDER_STOPPED)
    ) divider (
        .osc      (osc),
        .p        (p),
        .run      (run),
        .realign  (1'b0),
        .ref_late (ref_clk),
        .div_clk  (div_clk)
    );

    // ------------------------------------------------------------------------
    // Edge record
    // ------------------------------------------------------------------------
    // Flushed at each reference fall, so that a run stopped early still
    // leaves its edges.
    integer edges;

    initial begin
        edges = $fopen("osc_edges.txt", "w");
        $fdisplay(edges, "osc_rise_fs dith");
    end

    always @(posedge osc)
        $fstrobe(edges, "%0d %0d", $time, dith);

    always @(negedge ref_clk)
        $fflush(edges);

endmodule
