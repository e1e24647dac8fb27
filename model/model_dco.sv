// ----------------------------------------------------------------------------
// model_dco.sv    real-number ring DCO from the period table
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

module model_dco
    import model_files::*;
#(
    parameter TABLE  = "",
    parameter PARAMS = ""
) (
    input  logic [3:0] coarse,
    input  logic [5:0] f,
    input  logic       dith,
    input  logic       run,
    input  logic       pd,
    input  logic       ref_clk,
    input  real        drift,
    output logic       osc
);

    localparam real FS_PER_PS = 1.0e3;
    localparam real FS_PER_NS = 1.0e6;
    localparam real SETTLE    = 1.0e3;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    real dither_lsb;
    real latency;
    real bias_wake;

    initial begin
        dither_lsb = parameter_value(PARAMS, "dither_lsb");
        latency    = parameter_value(PARAMS, "restart_latency_ps") * FS_PER_PS;
        bias_wake  = parameter_value(PARAMS, "bias_wake_ns") * FS_PER_NS;
        if (!(dither_lsb > 0.0) || latency < 0.0 || bias_wake < 0.0)
            $fatal(1, "model_dco: %s holds a dither step, latency or wake out of range", PARAMS);
    end

    // ------------------------------------------------------------------------
    // Table
    // ------------------------------------------------------------------------
    real table_ps [0:15][0:63];
    bit  known    [0:15][0:63];
    bit  filled   [0:15];

    task automatic read_table;
        int    fd;
        int    count;
        int    c;
        int    code;
        real   value;
        string header;
        string row;
        string rest;
        fd = $fopen(TABLE, "r");
        if (fd == 0)
            $fatal(1, "model_dco: cannot open %s", TABLE);
        if ($fgets(header, fd) == 0 || squeezed(header) != "c,f,period_ps")
            $fatal(1, "model_dco: %s has no header c,f,period_ps", TABLE);
        while ($fgets(row, fd) != 0) begin
            if (squeezed(row) == "")
                continue;
            count = $sscanf(squeezed(row), "%d,%d,%f%s", c, code, value, rest);
            if (count != 3)
                $fatal(1, "model_dco: %s has a garbled row: %s", TABLE, row);
            if (c < 0 || c > 15 || code < 0 || code > 63 || !(value > 0.0))
                $fatal(1, "model_dco: %s row %0d,%0d,%g out of range", TABLE, c, code, value);
            if (known[c][code])
                $fatal(1, "model_dco: %s gives code %0d,%0d twice", TABLE, c, code);
            table_ps[c][code] = value;
            known[c][code]    = 1'b1;
        end
        $fclose(fd);
    endtask

    // Codes left out are linear between the nearest given codes of their
    // band, or extended from the two end codes beyond them. A band with no
    // code stays empty and stops the run if it is ever used.
    task automatic fill_band(input int c);
        int codes [0:63];
        int count;
        int a;
        int low;
        int high;
        count = 0;
        for (int code = 0; code < 64; code++)
            if (known[c][code]) begin
                codes[count] = code;
                count        = count + 1;
            end
        if (count == 0)
            return;
        if (count < 2)
            $fatal(1, "model_dco: band %0d has %0d codes in %s, 2 needed", c, count, TABLE);
        filled[c] = 1'b1;
        a = 0;
        for (int code = 0; code < 64; code++)
            if (!known[c][code]) begin
                while (a < count - 2 && codes[a + 1] < code)
                    a = a + 1;
                low  = codes[a];
                high = codes[a + 1];
                table_ps[c][code] = table_ps[c][low] + (code - low)
                                    * (table_ps[c][high] - table_ps[c][low]) / (high - low);
            end
    endtask

    initial begin
        read_table();
        for (int c = 0; c < 16; c++)
            fill_band(c);
    end

    // ------------------------------------------------------------------------
    // Period
    // ------------------------------------------------------------------------
    // T = T(c, f) + (dith * dither_lsb + drift) * (T(c, f + 1) - T(c, f)),
    // with drift in local fine steps and the step at fine 63 the one below it
    function automatic real period_fs(input int c, input int code, input bit dither,
                                      input real steps);
        real step;
        if (!filled[c])
            $fatal(1, "model_dco: band %0d is not in %s", c, TABLE);
        step = (code < 63) ? table_ps[c][code + 1] - table_ps[c][code]
                           : table_ps[c][63] - table_ps[c][62];
        return (table_ps[c][code] + (dither * dither_lsb + steps) * step) * FS_PER_PS;
    endfunction

    // First N periods after a restart at fixed codes, the accumulator starting
    // from zero, for a bench that places its reference
    function automatic real window_fs(input int c, input int code, input int fraction,
                                      input int count);
        int  accumulator;
        real total;
        accumulator = 0;
        total       = 0.0;
        for (int i = 0; i < count; i++) begin
            accumulator = accumulator + fraction;
            total       = total + period_fs(c, code, accumulator >= 16, drift);
            accumulator = accumulator % 16;
        end
        return total;
    endfunction

    // ------------------------------------------------------------------------
    // Bias
    // ------------------------------------------------------------------------
    // A restart sooner than bias_wake after pd falls is an assertion failure,
    // and so is pd high with the ring running. The second is judged 1 fs
    // after pd rises, because standby lowers run at the same fall.
    real bias_on;
    bit  running = 1'b0;

    initial bias_on = 0.0;

    always @(pd)
        if (pd === 1'b0)
            bias_on = $realtime;
        else begin
            #1;
            if (running)
                $error("model_dco: pd rose at %0t with the ring running", $time);
        end

    // ------------------------------------------------------------------------
    // Restart
    // ------------------------------------------------------------------------
    event start;

    always @(posedge ref_clk)
        if (run === 1'b1 && !running) begin
            if (pd !== 1'b0)
                $error("model_dco: restart at %0t with pd = %b", $time, pd);
            else if ($realtime - bias_on < bias_wake)
                $error("model_dco: restart at %0t only %0.3f ns after pd fell, bias_wake_ns %0.3f",
                       $time, ($realtime - bias_on) / FS_PER_NS, bias_wake / FS_PER_NS);
            running = 1'b1;
            -> start;
        end

    always @(negedge run) begin
        running = 1'b0;
        disable ring;
        osc = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Ring
    // ------------------------------------------------------------------------
    // Codes and dith are read SETTLE after each rise, once the dither gate's
    // flops have switched, and set the period begun at that rise.
    initial osc = 1'b0;

    always @(start) begin : ring
        real rise;
        real period;
        rise = $realtime + latency;
        forever begin
            #(rise - $realtime);
            osc = 1'b1;

            #(SETTLE);
            if ((^{coarse, f, dith}) === 1'bx)
                $fatal(1, "model_dco: unknown code at %0t", $time);
            period = period_fs(int'(coarse), int'(f), dith, drift);
            if (SETTLE >= period / 2.0)
                $fatal(1, "model_dco: period %0.1f fs too short", period);

            #(rise + period / 2.0 - $realtime);
            osc  = 1'b0;
            rise = rise + period;
        end
    end

endmodule
