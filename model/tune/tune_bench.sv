// ----------------------------------------------------------------------------
// tune_bench.sv    real-number loop around the logic for gear tuning
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

module tune_bench;

    // ------------------------------------------------------------------------
    // Loop constants (fs)
    // ------------------------------------------------------------------------
    localparam real T_REF     = 25.0e6;
    localparam int  NDIV      = 20;
    localparam real T_LOCK    = T_REF / NDIV;
    localparam real LATENCY   = 1.0e6;
    localparam real DETECT    = 3.0e6;
    localparam int  CYCLES    = 56;
    localparam int  TAIL      = 16;
    localparam int  LOCK_FINE = 32;
    localparam real TOLERANCE = 25.0e3;
    localparam int  MAX_EDGES = 4096;

    // ------------------------------------------------------------------------
    // Case
    // ------------------------------------------------------------------------
    real delta;
    real lock_code;
    real phase_start;
    int  start_code;
    int  offset;
    int  phase_ps;

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------
    logic        ref_clk      = 1'b0;
    logic        rst_n        = 1'b1;
    logic        late         = 1'b1;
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
    wire         lock_flag;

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
        .lock         (lock_flag),
        .realign      ()
    );

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    // After the release the rises are placed from the first divided edge, so
    // that the first comparison sees exactly the start phase.
    real next_rise;
    real rises [0:CYCLES + 1];
    int  compared;
    bit  reference_on = 1'b0;

    always begin
        wait (reference_on);
        #(next_rise - $realtime);
        ref_clk = 1'b1;
        if (compared > 0 && compared <= CYCLES + 1)
            rises[compared - 1] = $realtime;
        if (compared > 0)
            compared = compared + 1;
        next_rise = next_rise + T_REF;
        #(T_REF / 2.0);
        ref_clk = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Detector
    // ------------------------------------------------------------------------
    always @(posedge ref_clk)
        late <= #(DETECT) !div_clk;

    // ------------------------------------------------------------------------
    // DCO, dither gate and divider
    // ------------------------------------------------------------------------
    // T = T_LOCK + (fine + dith - lock_code) * delta. The dither carry of an
    // edge sets the period that starts there.
    bit  running = 1'b0;
    real edges [0:MAX_EDGES - 1];
    int  edge_count;
    real divided [0:CYCLES + 1];
    int  divided_count;

    function automatic real period(input int fine_code, input bit dith);
        period = T_LOCK + (real'(fine_code) + real'(dith) - lock_code) * delta;
    endfunction

    // First window at the preset codes, for placing the reference
    function automatic real first_window(input int code);
        int  accumulator;
        bit  carry;
        real total;
        accumulator = 0;
        total       = 0.0;
        for (int i = 0; i < NDIV; i++) begin
            accumulator = accumulator + (code % 16);
            carry       = (accumulator >= 16);
            accumulator = accumulator % 16;
            total       = total + period(code / 16, carry);
        end
        first_window = total;
    endfunction

    event ring_start;

    always @(posedge ref_clk)
        if (run && !running) begin
            running   = 1'b1;
            next_rise = $realtime + LATENCY + first_window(start_code) - phase_start;
            compared  = 1;
            -> ring_start;
        end

    always @(ring_start) begin : ring
        real   edge_time;
        int    count;
        int    accumulator;
        bit    dith;
        edge_time     = $realtime + LATENCY;
        count         = 0;
        accumulator   = 0;
        edge_count    = 0;
        divided_count = 0;
        while (running) begin
            #(edge_time - $realtime);
            if (edge_count < MAX_EDGES)
                edges[edge_count] = $realtime;
            edge_count = edge_count + 1;

            // divider
            if (edge_count > 1) begin
                count = count + 1;
                if (count == NDIV) begin
                    count   = 0;
                    div_clk = 1'b1;
                    if (divided_count <= CYCLES + 1)
                        divided[divided_count] = $realtime;
                    divided_count = divided_count + 1;
                end else if (count == NDIV / 2)
                    div_clk = 1'b0;
            end

            // dither gate
            accumulator = accumulator + int'(frac);
            dith        = (accumulator >= 16);
            accumulator = accumulator % 16;

            edge_time = edge_time + period(int'(fine), dith);
        end
    end

    // ------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------
    task automatic write_register(input logic [4:0] where, input logic [15:0] value);
        @(posedge ref_clk);
        write_enable <= 1'b1;
        address      <= where;
        write_data   <= value;
        @(posedge ref_clk);
        write_enable <= 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Figures of one run
    // ------------------------------------------------------------------------
    int  lock;
    real c2c_max;
    real c2c_pp;
    real tail_mean;
    real errors [1:CYCLES];

    task automatic measure;
        real mean;
        real step;
        real step_low;
        real step_high;
        real span_from;
        real span_to;
        int  settled;
        bit  paired;

        // A run whose edges cannot be paired counts as no lock (CYCLES + 1)
        paired = (divided_count >= CYCLES);
        for (int k = 1; k <= CYCLES; k++) begin
            errors[k] = divided[k - 1] - rises[k - 1];
            if (errors[k] > T_REF / 2.0 || errors[k] < -T_REF / 2.0)
                paired = 1'b0;
        end

        // lock: trailing 4-cycle means, cycles counted from the first comparison
        settled   = 4;
        tail_mean = 0.0;
        for (int k = 4; k <= CYCLES; k++) begin
            mean = (errors[k] + errors[k - 1] + errors[k - 2] + errors[k - 3]) / 4.0;
            if (mean > TOLERANCE || mean < -TOLERANCE)
                settled = k + 1;
            if (k > CYCLES - TAIL && (mean > tail_mean || -mean > tail_mean))
                tail_mean = (mean > 0.0) ? mean : -mean;
        end
        lock = paired ? settled : CYCLES + 1;

        // successive period steps over the last TAIL reference cycles
        span_from = rises[CYCLES - 1] - TAIL * T_REF;
        span_to   = rises[CYCLES - 1];
        c2c_max   = 0.0;
        step_low  = 1.0e9;
        step_high = -1.0e9;
        for (int i = 2; i < edge_count && i < MAX_EDGES; i++)
            if (edges[i - 2] >= span_from && edges[i] <= span_to) begin
                step = (edges[i] - edges[i - 1]) - (edges[i - 1] - edges[i - 2]);
                if (step > c2c_max)
                    c2c_max = step;
                if (-step > c2c_max)
                    c2c_max = -step;
                if (step < step_low)
                    step_low = step;
                if (step > step_high)
                    step_high = step;
            end
        c2c_pp = step_high - step_low;
    endtask

    // ------------------------------------------------------------------------
    // One run
    // ------------------------------------------------------------------------
    int          overrides;
    logic [15:0] acquire_setting;
    logic [15:0] leave_setting;
    logic [15:0] intermediate_setting;
    logic [15:0] track_setting;
    int          trace_case;

    task automatic run_case;
        rst_n        = 1'b0;
        running      = 1'b0;
        div_clk      = 1'b0;
        compared     = 0;
        reference_on = 1'b0;
        #(T_REF);
        rst_n        = 1'b1;
        next_rise    = $realtime + T_REF / 4.0;
        reference_on = 1'b1;

        if (overrides & 1)
            write_register(4'h3, acquire_setting);
        if (overrides & 2)
            write_register(4'h4, leave_setting);
        if (overrides & 4)
            write_register(4'h5, intermediate_setting);
        if (overrides & 8)
            write_register(4'h6, track_setting);
        write_register(4'h2, {2'b00, 4'd8, 10'(start_code)});
        write_register(4'h0, 16'h0003);

        wait (compared == CYCLES + 2);
        reference_on = 1'b0;
        @(negedge ref_clk);
        running = 1'b0;
        #(T_REF);

        measure();
    endtask

    // ------------------------------------------------------------------------
    // Trace of one case
    // ------------------------------------------------------------------------
    int  number;
    int  trace_cycle;
    real trace_error;

    always @(negedge ref_clk)
        if (running && number == trace_case && compared > 1 && divided_count >= compared - 1) begin
            trace_cycle = compared - 1;
            trace_error = (divided[trace_cycle - 1] - rises[trace_cycle - 1]) / 1.0e3;
            $strobe("trace %0d %0.1f late %0d I %0d P %0d out %0d gear %0d", trace_cycle,
                    trace_error, late, logic_core.integral, logic_core.proportional,
                    logic_core.out, logic_core.gear);
        end

    // ------------------------------------------------------------------------
    // Sweep
    // ------------------------------------------------------------------------
    real deltas [0:2] = '{1.5e3, 1.7e3, 1.9e3};

    initial begin
        int value;
        overrides  = 0;
        trace_case = -1;
        if ($value$plusargs("acquire=%h", value)) begin
            acquire_setting = value[15:0];
            overrides       = overrides | 1;
        end
        if ($value$plusargs("leave=%h", value)) begin
            leave_setting = value[15:0];
            overrides     = overrides | 2;
        end
        if ($value$plusargs("intermediate=%h", value)) begin
            intermediate_setting = value[15:0];
            overrides            = overrides | 4;
        end
        if ($value$plusargs("track=%h", value)) begin
            track_setting = value[15:0];
            overrides     = overrides | 8;
        end
        void'($value$plusargs("trace=%d", trace_case));
        if (!$value$plusargs("offset=%d", offset))
            offset = 32;
        if (!$value$plusargs("phase=%d", phase_ps))
            phase_ps = 312;

        $display("case delta_ps codes phase_ps fraction lock_cycle c2c_max_ps c2c_pp_ps tail_mean_ps");
        number = 0;
        for (int d = 0; d < 3; d++)
            for (int s = 0; s < 2; s++)
                for (int h = 0; h < 2; h++)
                    for (int j = 0; j < 16; j++) begin
                        delta       = deltas[d];
                        lock_code   = real'(LOCK_FINE) + real'(j) / 16.0;
                        start_code  = 16 * LOCK_FINE + j + (s == 0 ? -offset : offset);
                        phase_start = 1.0e3 * real'((h == 0) ? phase_ps : -phase_ps);
                        run_case();
                        $display("%0d %0.1f %s %0.0f %0d %0d %0.3f %0.3f %0.2f", number,
                                 delta / 1.0e3, (s == 0) ? "fast" : "slow",
                                 phase_start / 1.0e3, j, lock, c2c_max / 1.0e3,
                                 c2c_pp / 1.0e3, tail_mean / 1.0e3);
                        number = number + 1;
                    end
        $finish(0);
    end

endmodule
