// ----------------------------------------------------------------------------
// dco.sv    real-number DCO from a period table
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

// The shipped default is the synthetic table
//     T(c, f) = T0 / (1 + 0.07 c) * (1 + 0.0015 f),
// with 800 MHz near c = 7, f = 32. The fitted table is the period_table.csv
// that the DCO bench writes at each corner (columns c,f,period_ps under a
// header line), given by its path in TABLE.
module behavioural_dco #(
    parameter        TABLE           = "",
    parameter real   SYNTHETIC_T0_PS = 1777.0,
    parameter real   COARSE_GAIN     = 0.07,
    parameter real   FINE_GAIN       = 0.0015,
    parameter real   DITHER_LSB      = 1.0,
    parameter real   LATENCY_PS      = 200.0,
    parameter real   SETTLE_PS       = 100.0
) (
    input  logic [3:0] coarse,
    input  logic [5:0] fine,
    input  logic       dith,
    input  logic       run,
    input  logic       ref_clk,
    output logic       osc
);

    localparam real FS_PER_PS = 1.0e3;

    // ------------------------------------------------------------------------
    // Table
    // ------------------------------------------------------------------------
    real table_ps [0:15][0:63];
    bit  known    [0:15][0:63];

    // Blanks and line ends are dropped by code, because this Icarus reads
    // "\r" in a string literal as a plain r.
    function automatic string squeezed(input string text);
        string kept;
        kept = "";
        for (int i = 0; i < text.len(); i++)
            if (text[i] != 8'h20 && text[i] != 8'h09 && text[i] != 8'h0a && text[i] != 8'h0d)
                kept = {kept, text.substr(i, i)};
        return kept;
    endfunction

    task automatic read_table;
        int     fd;
        int     count;
        int     c;
        int     f;
        real    value;
        string  header;
        string  row;
        fd = $fopen(TABLE, "r");
        if (fd == 0)
            $fatal(1, "behavioural_dco: cannot open %s", TABLE);
        if ($fgets(header, fd) == 0 || squeezed(header) != "c,f,period_ps")
            $fatal(1, "behavioural_dco: %s has no header c,f,period_ps", TABLE);
        while ($fgets(row, fd) != 0) begin
            if (squeezed(row) == "")
                continue;
            count = $sscanf(row, "%d , %d , %f", c, f, value);
            if (count != 3)
                $fatal(1, "behavioural_dco: %s has a garbled row: %s", TABLE, row);
            if (c < 0 || c > 15 || f < 0 || f > 63 || !(value > 0.0))
                $fatal(1, "behavioural_dco: %s row %0d,%0d,%g out of range", TABLE, c, f, value);
            table_ps[c][f] = value;
            known[c][f]    = 1'b1;
        end
        $fclose(fd);
    endtask

    task automatic synthetic_table;
        for (int c = 0; c < 16; c++)
            for (int f = 0; f < 64; f++) begin
                table_ps[c][f] = SYNTHETIC_T0_PS / (1.0 + COARSE_GAIN * c) * (1.0 + FINE_GAIN * f);
                known[c][f]    = 1'b1;
            end
    endtask

    // Codes the bench left out are linear between the nearest measured codes
    // of their band, or extended from the two end codes beyond them. A band
    // with no code at all stays empty and stops the run if it is ever used.
    task automatic fill_band(input int c);
        int  codes [0:63];
        int  count;
        int  a;
        int  low;
        int  high;
        count = 0;
        for (int f = 0; f < 64; f++)
            if (known[c][f]) begin
                codes[count] = f;
                count        = count + 1;
            end
        if (count == 0)
            return;
        if (count < 2)
            $fatal(1, "behavioural_dco: band %0d has %0d codes in the table, 2 needed", c, count);
        a = 0;
        for (int f = 0; f < 64; f++)
            if (!known[c][f]) begin
                while (a < count - 2 && codes[a + 1] < f)
                    a = a + 1;
                low  = codes[a];
                high = codes[a + 1];
                table_ps[c][f] = table_ps[c][low] + (f - low)
                                 * (table_ps[c][high] - table_ps[c][low]) / (high - low);
            end
    endtask

    initial begin
        if (TABLE == "")
            synthetic_table();
        else
            read_table();
        for (int c = 0; c < 16; c++)
            fill_band(c);
    end

    // ------------------------------------------------------------------------
    // Period
    // ------------------------------------------------------------------------
    // T = T(c, f) + dith * DITHER_LSB * (T(c, f + 1) - T(c, f)), the fine step
    // at fine 63 being the one below it
    function automatic real period_ps(input int c, input int f, input bit dither);
        real step;
        if (!(table_ps[c][f] > 0.0))
            $fatal(1, "behavioural_dco: band %0d is not in the table", c);
        step      = (f < 63) ? table_ps[c][f + 1] - table_ps[c][f]
                             : table_ps[c][63] - table_ps[c][62];
        period_ps = table_ps[c][f] + (dither ? DITHER_LSB * step : 0.0);
    endfunction

    // ------------------------------------------------------------------------
    // Restart
    // ------------------------------------------------------------------------
    bit   running = 1'b0;
    event start;

    always @(posedge ref_clk)
        if (run === 1'b1 && !running) begin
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
    // Codes and dith are read SETTLE_PS after each rise, once the dither
    // gate's new carry has arrived, and set the period begun at that rise.
    initial osc = 1'b0;

    always @(start) begin : ring
        real rise;
        real period;
        rise = $realtime + LATENCY_PS * FS_PER_PS;
        forever begin
            #(rise - $realtime);
            osc = 1'b1;

            #(SETTLE_PS * FS_PER_PS);
            if ((^{coarse, fine, dith}) === 1'bx)
                $fatal(1, "behavioural_dco: unknown code at %0t", $time);
            period = period_ps(int'(coarse), int'(fine), dith) * FS_PER_PS;
            if (SETTLE_PS * FS_PER_PS >= period / 2.0)
                $fatal(1, "behavioural_dco: settle time %g ps is not inside the high half",
                       SETTLE_PS);

            #(rise + period / 2.0 - $realtime);
            osc  = 1'b0;
            rise = rise + period;
        end
    end

endmodule
