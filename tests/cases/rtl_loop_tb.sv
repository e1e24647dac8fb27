// ----------------------------------------------------------------------------
// rtl_loop_tb.sv    real-number loop around the logic for sequences
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

module rtl_loop_tb;

    // ------------------------------------------------------------------------
    // Loop constants (fs)
    // ------------------------------------------------------------------------
    localparam real T_REF     = 25.0e6;
    localparam real DETECT    = 3.0e6;
    localparam real DIV_DELAY = 150.0e3;
    localparam int  MAX_FALLS = 4000;

    // ------------------------------------------------------------------------
    // DCO
    // ------------------------------------------------------------------------
    // f = f0 (14 + c) / 14 / (1 + gain f), so a higher coarse code speeds the
    // ring and a higher fine code slows it, about 9 % over the fine band.
    real f0_hz;
    real fine_gain;
    real latency;
    real mismatch;
    real drift;

    function automatic real period(input int coarse_code, input real fine_code);
        period = 1.0e15 * 14.0 * (1.0 + fine_gain * fine_code) / (f0_hz * (14.0 + coarse_code))
                 * (1.0 + drift);
    endfunction

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------
    logic        ref_clk      = 1'b0;
    logic        rst_n        = 1'b1;
    logic        late         = 1'b1;
    logic        div_clk      = 1'b1;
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

    // ------------------------------------------------------------------------
    // Reference and detector
    // ------------------------------------------------------------------------
    // The detector sees the reference through a replica of the restart
    // path, so only the mismatch is left as a restart error.
    real last_rise;
    real last_divided;

    always begin
        #(T_REF / 2.0) ref_clk = 1'b1;
        last_rise = $realtime;
        #(T_REF / 2.0) ref_clk = 1'b0;
    end

    // With +pattern the decisions come from the pattern, repeated, and
    // div_clk is a clean clock of +divided_ps, so that the lock detector
    // can be driven alone.
    string pattern = "";
    int    decision = 0;
    real   divided_period;

    always @(posedge ref_clk)
        if (pattern.len() > 0) begin
            if (run) begin
                late <= #(DETECT) (pattern[decision % pattern.len()] == "L");
                decision = decision + 1;
            end
        end else begin
            #(latency + DIV_DELAY - mismatch);
            late <= #(DETECT - latency - DIV_DELAY + mismatch) !div_clk;
        end

    initial begin
        void'($value$plusargs("pattern=%s", pattern));
        if (!$value$plusargs("divided_ps=%f", divided_period))
            divided_period = T_REF / 1.0e3;
        if (pattern.len() > 0) begin
            div_clk = 1'b0;
            forever #(divided_period * 1.0e3 / 2.0) div_clk = !div_clk;
        end
    end

    // ------------------------------------------------------------------------
    // Ring, dither gate and divider
    // ------------------------------------------------------------------------
    bit  running     = 1'b0;
    bit  held        = 1'b1;
    int  ring_id     = 0;
    int  count       = 0;
    int  accumulator = 0;

    always @(posedge ref_clk) begin
        if (run && !running) begin
            running = 1'b1;
            ring_id = ring_id + 1;
            count   = -1;
            accumulator = 0;
            fork
                ring(ring_id, $realtime + latency);
            join_none
        end
        if (realign) begin
            count = -1;
            if (pattern.len() == 0)
                div_clk = 1'b1;
        end
    end

    // div_clk held high while run is low, as the transistor divider holds it
    always @(negedge run) begin
        running = 1'b0;
        if (pattern.len() == 0)
            div_clk = 1'b1;
    end

    task automatic ring(input int id, input real first);
        real edge_time;
        bit  dith;
        edge_time = first;
        while (running && id == ring_id) begin
            #(edge_time - $realtime);
            if (!running || id != ring_id)
                break;

            // divider, its count held at zero while run is low
            count = count + 1;
            if (pattern.len() > 0)
                ;
            else if (count == 16 + int'(p)) begin
                count = 0;
                fork
                    begin
                        #(DIV_DELAY);
                        div_clk      = 1'b1;
                        last_divided = $realtime;
                    end
                join_none
            end else if (count == (16 + int'(p)) / 2)
                div_clk = 1'b0;
            if (pattern.len() > 0 && count == 16 + int'(p))
                count = 0;

            // dither gate
            accumulator = accumulator + int'(frac);
            dith        = (accumulator >= 16);
            accumulator = accumulator % 16;
            edge_time   = edge_time + period(int'(coarse), real'(fine) + real'(dith));
        end
    endtask

    // ------------------------------------------------------------------------
    // Phase error at each fall
    // ------------------------------------------------------------------------
    // Divided edge less the reference edge through the replica, in ps, at
    // the fall after each rise while the ring runs. The ring's first edge is
    // edge 0 of the divider, so in lock the divided edge comes one latency
    // and one divider delay after the rise.
    real phase_ps;

    always @(negedge ref_clk)
        if (running && last_divided > last_rise - T_REF / 2.0)
            phase_ps = (last_divided - last_rise - latency - DIV_DELAY + mismatch) / 1.0e3;
        else
            phase_ps = 99999.0;

    // ------------------------------------------------------------------------
    // Script of writes
    // ------------------------------------------------------------------------
    // Each line is "fall address value" in hex except the fall. The loop
    // writes at that fall. A line "drift fall ppm" moves the ring's period.
    int     fall_count = 0;
    int     script;
    int     falls;
    string  script_name;
    string  word;
    int     write_fall  [0:63];
    int     write_where [0:63];
    int     write_value [0:63];
    int     drift_fall  [0:7];
    int     drift_ppm   [0:7];
    int     writes      = 0;
    int     drifts      = 0;

    initial begin
        int fall;
        int where;
        int value;
        if (!$value$plusargs("script=%s", script_name))
            $fatal(1, "no script");
        if (!$value$plusargs("falls=%d", falls))
            falls = 1000;
        if (!$value$plusargs("f0_mhz=%f", f0_hz))
            f0_hz = 700.0;
        f0_hz = f0_hz * 1.0e6;
        if (!$value$plusargs("fine_gain=%f", fine_gain))
            fine_gain = 0.0014;
        if (!$value$plusargs("latency_ps=%f", latency))
            latency = 900.0;
        latency = latency * 1.0e3;
        if (!$value$plusargs("mismatch_ps=%f", mismatch))
            mismatch = 0.0;
        mismatch = mismatch * 1.0e3;
        drift = 0.0;
        script = $fopen(script_name, "r");
        if (script == 0)
            $fatal(1, "script %s missing", script_name);
        while ($fscanf(script, "%s", word) == 1) begin
            if (word == "drift") begin
                if ($fscanf(script, "%d %d", fall, value) != 2)
                    $fatal(1, "garbled drift line");
                drift_fall[drifts] = fall;
                drift_ppm[drifts]  = value;
                drifts = drifts + 1;
            end else begin
                if ($sscanf(word, "%d", fall) != 1 || $fscanf(script, "%h %h", where, value) != 2)
                    $fatal(1, "garbled script line at %s", word);
                write_fall[writes]  = fall;
                write_where[writes] = where;
                write_value[writes] = value;
                writes = writes + 1;
            end
        end
        $fclose(script);

        #(T_REF / 4.0) rst_n = 1'b0;
        #(T_REF / 4.0) rst_n = 1'b1;
    end

    // A write set up after a rise is taken at the next fall
    always @(posedge ref_clk) begin
        write_enable <= 1'b0;
        address      <= 5'h08;
        for (int k = 0; k < writes; k++)
            if (write_fall[k] == fall_count + 1) begin
                write_enable <= 1'b1;
                address      <= 5'(write_where[k]);
                write_data   <= 16'(write_value[k]);
            end
        for (int k = 0; k < drifts; k++)
            if (drift_fall[k] == fall_count + 1)
                drift = real'(drift_ppm[k]) * 1.0e-6;
    end

    // ------------------------------------------------------------------------
    // Trace
    // ------------------------------------------------------------------------
    wire signed [7:0] trim   = logic_core.offset;
    wire        [3:0] state  = logic_core.state;
    wire        [2:0] gear   = logic_core.gear;
    wire        [9:0] integral = logic_core.integral;

    always @(negedge ref_clk) begin
        fall_count = fall_count + 1;
        $strobe("fall %0d state %0d run %b pd %b realign %b coarse %0d fine %0d frac %0d lock %b gear %0d load %b phase %0.1f status %h trim %0d integral %0d",
                fall_count, state, run, pd, realign, coarse, fine, frac, lock, gear, load,
                phase_ps, read_data, trim, integral);
        if (fall_count >= falls)
            $finish(0);
    end

endmodule
