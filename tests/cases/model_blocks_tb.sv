// ----------------------------------------------------------------------------
// model_blocks_tb.sv    known-answer runs of the model's blocks
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

module model_blocks_tb;

    parameter TABLE  = "";
    parameter PARAMS = "";

    localparam real PS = 1.0e3;
    localparam real NS = 1.0e6;

    // ------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------
    logic       ref_in  = 1'b0;
    logic       ref_clk_drive = 1'b0;
    logic [3:0] coarse  = 4'd7;
    logic [5:0] fine_in = 6'd32;
    logic [3:0] frac    = 4'd0;
    logic [3:0] p       = 4'd4;
    logic       load    = 1'b0;
    logic       run     = 1'b0;
    logic       pd      = 1'b0;
    logic       div_drive = 1'b0;
    logic       realign = 1'b0;
    real        drift   = 0.0;
    wire        ref_clk;
    wire  [5:0] f;
    wire        dith;
    wire        osc;
    wire        div_clk;
    wire        late;

    model_delay #(.PARAMS(PARAMS)) receiver (.source(ref_in), .delayed(ref_clk));

    model_dither_gate #(.PARAMS(PARAMS)) dither_gate (
        .osc(osc), .fine_in(fine_in), .frac(frac), .load(load), .run(run), .f(f), .dith(dith));

    model_dco #(.TABLE(TABLE), .PARAMS(PARAMS)) dco (
        .coarse(coarse), .f(f), .dith(dith), .run(run), .pd(pd), .ref_clk(ref_clk_drive),
        .drift(drift), .osc(osc));

    model_divider #(.PARAMS(PARAMS)) divider (
        .osc(osc), .p(p), .run(run), .realign(realign), .ref_late(ref_clk_drive),
        .div_clk(div_clk));

    model_detector #(.PARAMS(PARAMS), .SEED(7)) detector (
        .ref_clk(ref_clk_drive), .div_clk(div_drive), .late(late));

    // ------------------------------------------------------------------------
    // Records
    // ------------------------------------------------------------------------
    real osc_rises [0:255];
    int  osc_count = 0;
    real div_rises [0:15];
    int  div_count = 0;
    int  dith_count = 0;

    always @(posedge osc) begin
        if (osc_count < 256)
            osc_rises[osc_count] = $realtime;
        osc_count = osc_count + 1;
        #(2 * PS);
        if (dith === 1'b1)
            dith_count = dith_count + 1;
    end

    // the divider's stopped level at time zero is no divided rise
    always @(posedge div_clk) if ($realtime > 0) begin
        if (div_count < 16)
            div_rises[div_count] = $realtime;
        div_count = div_count + 1;
    end

    task automatic start_ring(input real at);
        run = 1'b1;
        #(at - $realtime);
        ref_clk_drive = 1'b1;
        #(12.5 * NS);
        ref_clk_drive = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Tests
    // ------------------------------------------------------------------------
    initial begin
        string test;
        int    count;
        if (!$value$plusargs("test=%s", test))
            $fatal(1, "no +test");
        #(1 * NS);

        if (test == "period") begin
            // periods at fine 32, with dith from frac 15 and with drift
            void'($value$plusargs("drift=%f", drift));
            if ($test$plusargs("dither"))
                frac = 4'd15;
            start_ring(100 * NS);
            wait (osc_count == 40);
            $display("result latency_ps %0.3f", (osc_rises[0] - 100 * NS) / PS);
            $display("result period_ps %0.4f", (osc_rises[39] - osc_rises[20]) / 19.0 / PS);
        end else if (test == "wake") begin
            pd = 1'b1;
            #(50 * NS);
            pd = 1'b0;
            start_ring($realtime + 2 * NS);
            #(20 * NS);
            $display("result wake_checked");
        end else if (test == "dither") begin
            frac = 4'd5;
            start_ring(100 * NS);
            wait (osc_count == 160);
            #(10 * PS);
            $display("result dith_in_160 %0d", dith_count);
        end else if (test == "latency") begin
            start_ring(100 * NS);
            wait (osc_count == 10);
            #(300 * PS);
            fine_in = 6'd40;
            load    = ~load;
            count   = osc_count;
            wait (f == 6'd40);
            $display("result capture_rise %0d", osc_count - count);
        end else if (test == "restart_code") begin
            // fine_in, load and run move at one fall, as the logic moves
            // them at a wake; +run_first raises run ahead of the load toggle
            if ($test$plusargs("run_first"))
                run = 1'b1;
            fine_in = 6'd40;
            load    = ~load;
            run     = 1'b1;
            #(5 * NS);
            ref_clk_drive = 1'b1;
            wait (osc_count == 1);
            #(2 * PS);
            $display("result first_code %0d", f);
            wait (osc_count == 6);
            #(2 * PS);
            $display("result later_code %0d", f);
        end else if (test == "divider") begin
            start_ring(100 * NS);
            wait (div_count == 3);
            $display("result first_edges %0.4f", (div_rises[0] - osc_rises[0]) / PS);
            $display("result divided_ps %0.4f", (div_rises[2] - div_rises[1]) / PS);
            $display("result osc_ps %0.4f", (osc_rises[41] - osc_rises[21]) / 20.0 / PS);
            $display("result delay_ps %0.4f", (div_rises[1] - osc_rises[40]) / PS);
        end else if (test == "realign") begin
            // realign raised, a fall of ref_late, then a ref_late rise INTO
            // periods into a window, with osc high (.3) or low (.7)
            real released;
            real into;
            if (!$value$plusargs("into=%f", into))
                $fatal(1, "no +into");
            start_ring(100 * NS);
            wait (div_count == 2);
            #((into + 20) * 1250 * PS - 12.5 * NS);
            realign       = 1'b1;
            ref_clk_drive = 1'b1;
            #(1 * NS);
            ref_clk_drive = 1'b0;
            #(11.5 * NS);
            ref_clk_drive = 1'b1;
            released      = $realtime;
            count         = div_count;
            #(12.5 * NS);
            ref_clk_drive = 1'b0;
            realign       = 1'b0;
            wait (div_count == count + 1);
            for (int i = 0; i < 256; i++)
                if (osc_rises[i] > released && osc_rises[i - 1] <= released)
                    $display("result realign_edges %0.4f",
                             (div_rises[count] - osc_rises[i]) / PS);
        end else if (test == "receiver") begin
            ref_in = 1'b1;
            #(1);
            @(ref_clk);
            $display("result receiver_ps %0.4f", ($realtime - 1 * NS) / PS);
        end else if (test == "detector") begin
            // div_clk rises SKEW ps after ref_clk, 400 times
            real skew;
            int  lates;
            if (!$value$plusargs("skew=%f", skew))
                $fatal(1, "no +skew");
            lates = 0;
            for (int i = 0; i < 400; i++) begin
                div_drive = 1'b0;
                #(10 * NS);
                fork
                    begin
                        #(5 * NS);
                        ref_clk_drive = 1'b1;
                        #(12.5 * NS);
                        ref_clk_drive = 1'b0;
                    end
                    begin
                        #(5 * NS + skew * PS);
                        div_drive = 1'b1;
                    end
                join
                if (late === 1'b1)
                    lates = lates + 1;
            end
            $display("result lates %0d", lates);
        end else
            $fatal(1, "unknown test %s", test);
        $finish(0);
    end

endmodule
