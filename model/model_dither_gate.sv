// ----------------------------------------------------------------------------
// model_dither_gate.sv    code register and first-order sigma-delta
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

module model_dither_gate
    import model_files::*;
#(
    parameter PARAMS = ""
) (
    input  logic       osc,
    input  logic [5:0] fine_in,
    input  logic [3:0] frac,
    input  logic       load,
    input  logic       run,
    output logic [5:0] f,
    output logic       dith
);

    // ------------------------------------------------------------------------
    // Latency
    // ------------------------------------------------------------------------
    // The bench gives the latency in osc cycles from the load toggle to the
    // bank change. It is taken to the nearest whole cycle, because the codes
    // are captured on an osc rise.
    int latency;

    initial begin
        real cycles;
        cycles  = parameter_value(PARAMS, "code_latency_cycles");
        latency = int'(cycles);
        if (latency < 1 || latency > 15)
            $fatal(1, "model_dither_gate: code_latency_cycles %g outside 1 to 15", cycles);
    end

    // ------------------------------------------------------------------------
    // Capture
    // ------------------------------------------------------------------------
    // A load toggle arms the capture, which takes fine_in and frac at the
    // latency-th osc rise after it. While run = 0, f follows fine_in, and the
    // first rise after a restart takes the codes once more, because run and
    // the codes can change at the same fall. It does so even when the load
    // toggle of that fall has armed the count, as the gate's latches stay
    // open until that rise.
    logic [3:0] fraction;
    logic [3:0] accumulator;
    int         pending;
    bit         capture;
    bit         restarted;

    initial begin
        pending     = 0;
        accumulator = 4'd0;
        dith        = 1'b0;
        f           = fine_in;
        fraction    = frac;
        restarted   = 1'b1;
    end

    always @(load)
        if (run === 1'b1) begin
            if (pending != 0)
                $error("model_dither_gate: load toggled at %0t before the last capture", $time);
            pending = latency;
        end

    always @(run or fine_in or frac)
        if (run !== 1'b1) begin
            f           = fine_in;
            fraction    = frac;
            accumulator = 4'd0;
            dith        = 1'b0;
            pending     = 0;
            restarted   = 1'b1;
        end

    // ------------------------------------------------------------------------
    // Sigma-delta
    // ------------------------------------------------------------------------
    // The carry of each osc rise is dith for the DCO cycle that begins there.
    // A captured code and its fraction act from the same rise.
    always @(posedge osc)
        if (run === 1'b1) begin
            capture   = restarted;
            restarted = 1'b0;
            if (pending > 0) begin
                pending = pending - 1;
                capture = capture || (pending == 0);
            end
            if (capture) begin
                f        <= fine_in;
                fraction  = frac;
            end
            {dith, accumulator} <= {1'b0, accumulator} + {1'b0, fraction};
        end

endmodule
