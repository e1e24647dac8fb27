// ----------------------------------------------------------------------------
// model_detector.sv    bang-bang detector with offset and aperture
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

module model_detector
    import model_files::*;
#(
    parameter     PARAMS = "",
    parameter int SEED   = 1
) (
    input  logic ref_clk,
    input  logic div_clk,
    output logic late
);

    localparam real FS_PER_PS = 1.0e3;
    localparam real DETECT    = 3.0e6;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    real offset;
    int  sigma;
    int  seed;

    initial begin
        real aperture;
        offset   = parameter_value(PARAMS, "detector_offset_ps") * FS_PER_PS;
        aperture = parameter_value(PARAMS, "detector_aperture_ps");
        if (aperture < 0.0 || aperture > 100.0)
            $fatal(1, "model_detector: detector_aperture_ps %g outside 0 to 100", aperture);
        sigma = int'(aperture * FS_PER_PS);
        seed  = SEED;
    end

    // ------------------------------------------------------------------------
    // Divided edges
    // ------------------------------------------------------------------------
    // The last four edges, newest first, give the level of div_clk at a
    // sample point a little before the decision.
    real edge_time  [0:3];
    bit  edge_level [0:3];

    initial
        for (int i = 0; i < 4; i++) begin
            edge_time[i]  = -1.0;
            edge_level[i] = 1'b0;
        end

    always @(div_clk)
        if (div_clk === 1'b0 || div_clk === 1'b1) begin
            for (int i = 3; i > 0; i--) begin
                edge_time[i]  = edge_time[i - 1];
                edge_level[i] = edge_level[i - 1];
            end
            edge_time[0]  = $realtime;
            edge_level[0] = div_clk;
        end

    function automatic bit level_at(input real when);
        for (int i = 0; i < 4; i++)
            if (edge_time[i] >= 0.0 && edge_time[i] <= when)
                return edge_level[i];
        return 1'b0;
    endfunction

    // ------------------------------------------------------------------------
    // Decision
    // ------------------------------------------------------------------------
    // late = 1 when div_clk rises more than offset + noise after ref_clk,
    // that is when div_clk is still low at that point. The noise is normal
    // with sigma detector_aperture_ps, from a fixed seed. late is valid
    // DETECT after the rise, as the retiming flop holds it.
    initial late = 1'b1;

    always @(posedge ref_clk) begin : decide
        real rise;
        real sample;
        bit  level;
        rise   = $realtime;
        sample = rise + offset + ((sigma > 0) ? real'($dist_normal(seed, 0, sigma)) : 0.0);
        if (sample - rise >= DETECT || rise - sample >= DETECT)
            $fatal(1, "model_detector: sample %0.1f ps from the rise", (sample - rise) / FS_PER_PS);
        // one fs past the sample point, so that an edge at that very time is in
        #(((sample > rise) ? sample - rise : 0.0) + 1.0);
        level = level_at(sample);
        late <= #(rise + DETECT - $realtime) !level;
    end

endmodule
