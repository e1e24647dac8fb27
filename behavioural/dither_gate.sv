// ----------------------------------------------------------------------------
// dither_gate.sv    code register and sigma-delta of the dither cell
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

module behavioural_dither_gate (
    input  logic       osc,
    input  logic [5:0] fine_in,
    input  logic [3:0] frac_in,
    input  logic       load,
    input  logic       run,
    output logic [5:0] f,
    output logic       dith
);

    // ------------------------------------------------------------------------
    // Load toggle into the osc domain
    // ------------------------------------------------------------------------
    logic       sync_first  = 1'b0;
    logic       sync_second = 1'b0;
    logic       sync_third  = 1'b0;
    logic       started     = 1'b0;
    logic [5:0] held_fine   = 6'd0;
    logic [3:0] held_frac   = 4'd0;

    always_ff @(posedge osc or negedge run)
        if (!run) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
            sync_third  <= 1'b0;
            started     <= 1'b0;
        end else begin
            sync_first  <= load;
            sync_second <= sync_first;
            sync_third  <= sync_second;
            started     <= 1'b1;
        end

    // ------------------------------------------------------------------------
    // Code latches
    // ------------------------------------------------------------------------
    // Open while stopped and until the first osc rise, so that a restart uses
    // the present code. After that the code is taken in the osc low phase
    // one cycle after a toggle is seen, and the bank and the accumulator
    // follow at the next rise, the third rise after the toggle. The
    // transistor gate takes frac bits 0 and 1 one cycle earlier, for its
    // registered carry, which gives this same sequence of f and dith.
    always @(negedge osc or fine_in or frac_in or started)
        if (!started) begin
            held_fine = fine_in;
            held_frac = frac_in;
        end else if (!osc && sync_second != sync_third) begin
            held_fine = fine_in;
            held_frac = frac_in;
        end

    logic [5:0] bank_fine = 6'd0;

    always_ff @(posedge osc)
        bank_fine <= held_fine;

    assign f = started ? bank_fine : fine_in;

    // ------------------------------------------------------------------------
    // Accumulator
    // ------------------------------------------------------------------------
    // The carry of each osc rise is dith for the DCO cycle that begins there,
    // so frac of every 16 cycles carry the dither cell.
    logic [3:0] accumulator = 4'd0;

    initial dith = 1'b0;

    always_ff @(posedge osc or negedge run)
        if (!run)
            {dith, accumulator} <= 5'd0;
        else
            {dith, accumulator} <= {1'b0, accumulator} + {1'b0, held_frac};

endmodule
