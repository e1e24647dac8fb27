// ----------------------------------------------------------------------------
// model_bench.sv    real-number loop around the logic
// ----------------------------------------------------------------------------
`timescale 1fs/1fs

module model_bench;

    parameter     TABLE  = "";
    parameter     PARAMS = "";
    parameter int SEED   = 1;

    localparam real FS_PER_PS = 1.0e3;
    localparam real TOLERANCE = 25.0e3;
    localparam int  LOG_LIMIT = 20;
    localparam int  STATUS    = 5'h08;

    // ------------------------------------------------------------------------
    // Nets
    // ------------------------------------------------------------------------
    logic        ref_in       = 1'b0;
    logic        rst_n        = 1'b1;
    logic        write_enable = 1'b0;
    logic [4:0]  address      = STATUS;
    logic [15:0] write_data   = 16'd0;
    wire  [15:0] read_data;
    wire         ref_clk;
    wire         ref_late;
    wire         late;
    wire         div_clk;
    wire  [3:0]  coarse;
    wire  [5:0]  fine;
    wire  [3:0]  frac;
    wire  [3:0]  p;
    wire         run;
    wire         pd;
    wire         load;
    wire         lock;
    wire         realign;
    wire  [5:0]  f;
    wire         dith;
    wire         osc;
    real         drift = 0.0;

    // ------------------------------------------------------------------------
    // Logic
    // ------------------------------------------------------------------------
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
    // Blocks
    // ------------------------------------------------------------------------
    model_delay #(.PARAMS(PARAMS), .KEY("receiver_delay_ps")) receiver (
        .source  (ref_in),
        .delayed (ref_clk)
    );

    model_delay #(.PARAMS(PARAMS), .KEY("replica_delay_ps")) replica (
        .source  (ref_clk),
        .delayed (ref_late)
    );

    model_detector #(.PARAMS(PARAMS), .SEED(SEED)) detector (
        .ref_clk (ref_late),
        .div_clk (div_clk),
        .late    (late)
    );

    model_dither_gate #(.PARAMS(PARAMS)) dither_gate (
        .osc     (osc),
        .fine_in (fine),
        .frac    (frac),
        .load    (load),
        .run     (run),
        .f       (f),
        .dith    (dith)
    );

    model_dco #(.TABLE(TABLE), .PARAMS(PARAMS)) dco (
        .coarse  (coarse),
        .f       (f),
        .dith    (dith),
        .run     (run),
        .pd      (pd),
        .ref_clk (ref_clk),
        .drift   (drift),
        .osc     (osc)
    );

    model_divider #(.PARAMS(PARAMS)) divider (
        .osc     (osc),
        .p       (p),
        .run      (run),
        .realign  (realign),
        .ref_late (ref_late),
        .div_clk  (div_clk)
    );

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    // Rise k of ref_in lies at k * period + phase + A sin(2 pi fm t), where t
    // is the rise's time without modulation, counted from the start of the
    // modulation.
    real period;
    real phase          = 0.0;
    real amplitude      = 0.0;
    real frequency      = 0.0;
    real modulation_on  = 0.0;
    real nominal;
    real in_offset = 0.0;

    initial begin
        if (!$value$plusargs("period=%f", period) || !(period > 0.0))
            $fatal(1, "model_bench: no +period=FS");
        nominal = period;
        forever begin
            in_offset = phase + modulation(nominal);
            #(nominal + in_offset - $realtime);
            ref_in = 1'b1;
            #(period / 2.0);
            ref_in  = 1'b0;
            nominal = nominal + period;
        end
    end

    function automatic real modulation(input real when);
        if (amplitude == 0.0 || when < modulation_on)
            return 0.0;
        return amplitude * $sin(2.0 * 3.14159265358979323846 * frequency
                                * (when - modulation_on) * 1.0e-15);
    endfunction

    // ------------------------------------------------------------------------
    // Phase error
    // ------------------------------------------------------------------------
    // Divided rise less ref_late rise at the detector's inputs, the divided
    // rise taken in the half-open window of half a period either side. The
    // record keeps the ref_clk rise, and ref_late follows it by the replica's
    // delay.
    real ref_rise   = -1.0;
    real ref_offset = 0.0;
    real div_rise   [0:1];
    real errors     [0:3];
    bit  paired     [0:3];
    bit  lock_seen;

    initial begin
        div_rise[0] = -1.0;
        div_rise[1] = -1.0;
        for (int i = 0; i < 4; i++)
            paired[i] = 1'b0;
    end

    always @(posedge div_clk) begin
        div_rise[1] = div_rise[0];
        div_rise[0] = $realtime;
    end

    bit [3:0] running = 4'd0;

    always @(posedge ref_clk) begin
        ref_rise   = $realtime;
        ref_offset = in_offset;
        lock_seen  = (lock === 1'b1);
        running    = {running[2:0], run === 1'b1};
    end

    task automatic pair(output bit found, output real error);
        real best;
        real late_rise;
        found = 1'b0;
        best  = 0.0;
        error = 0.0;
        late_rise = ref_rise + replica.delay;
        for (int i = 0; i < 2; i++)
            if (ref_rise >= 0.0 && div_rise[i] >= 0.0
                    && div_rise[i] - late_rise >= -period / 2.0
                    && div_rise[i] - late_rise < period / 2.0)
                if (!found || (div_rise[i] - late_rise) * (div_rise[i] - late_rise) < best) begin
                    found = 1'b1;
                    error = div_rise[i] - late_rise;
                    best  = error * error;
                end
    endtask

    // ------------------------------------------------------------------------
    // Record and assertions
    // ------------------------------------------------------------------------
    // One line at each fall of ref_clk, 1 fs after it so that the logic's new
    // outputs are in: cycle, fall, reference rise, phase error (or -), the
    // reference's phase offset at that rise, lock, run, pd, coarse, fine,
    // frac, p, the STATUS register (the port rests on it between writes) and
    // the names of the marks, writes and reads at that fall.
    integer record;
    integer edges;
    int     cycle    = 0;
    bit     checking = 1'b0;
    bit     lock_check = 1'b1;
    string  write_name = "";
    int     logged   = 0;
    string  marks    = "";

    always @(negedge ref_clk) begin : fall
        real error;
        real mean;
        real fell;
        bit  found;
        fell = $realtime;
        #1;

        // A write holds the port on its own address, so STATUS is read back
        // here; the logic takes nothing until the next fall.
        if (address != STATUS) begin
            address = STATUS;
            #1;
        end
        pair(found, error);
        for (int i = 3; i > 0; i--) begin
            errors[i] = errors[i - 1];
            paired[i] = paired[i - 1];
        end
        errors[0] = error;
        paired[0] = found;

        // Lock implies a 4-cycle mean within the tolerance while the ring has
        // run for four rises. The flag may stay up for the one rise after run
        // falls, as it follows the mode at the next fall, and no longer.
        if (lock_seen && lock_check && running == 4'b1111) begin
            mean = (errors[0] + errors[1] + errors[2] + errors[3]) / 4.0;
            if (!(paired[0] && paired[1] && paired[2] && paired[3]))
                $error("model_bench: lock at cycle %0d with a reference rise unpaired", cycle);
            else if (mean > TOLERANCE || mean < -TOLERANCE)
                $error("model_bench: lock at cycle %0d with a 4-cycle mean of %0.1f ps", cycle,
                       mean / FS_PER_PS);
        end else if (lock_seen && running[1:0] == 2'b00)
            $error("model_bench: lock at cycle %0d with the ring stopped", cycle);

        // no unknown output after reset
        if (checking && (^{read_data, coarse, fine, frac, p, run, pd, load, lock, realign}) === 1'bx
                && logged < LOG_LIMIT) begin
            $error("model_bench: unknown logic output at cycle %0d", cycle);
            logged = logged + 1;
        end

        if (write_enable && write_name != "")
            marks = {marks, " ", write_name};
        if (found)
            $fdisplay(record, "%0d %0.0f %0.0f %0.0f %0.0f %b %b %b %0d %0d %0d %0d %h%s", cycle,
                      fell, ref_rise, error, ref_offset, lock, run, pd, coarse, fine, frac, p,
                      read_data, marks);
        else
            $fdisplay(record, "%0d %0.0f %0.0f - %0.0f %b %b %b %0d %0d %0d %0d %h%s", cycle,
                      fell, ref_rise, ref_offset, lock, run, pd, coarse, fine, frac, p,
                      read_data, marks);
        marks = "";
        cycle = cycle + 1;
    end

    bit edges_on = 1'b0;

    always @(posedge osc)
        if (edges_on)
            $fdisplay(edges, "%0.0f", $realtime);

    // ------------------------------------------------------------------------
    // Placement of the reference
    // ------------------------------------------------------------------------
    // After an align command the next restart moves the reference so that the
    // first comparison sees the given phase error. The first divided rise is
    // the restart latency, N periods at the present codes and the divider's
    // delay after the releasing rise, and it is compared with ref_late.
    bit  aligning = 1'b0;
    real aligned_error;

    always @(dco.start)
        if (aligning) begin : align
            real first;
            first    = $realtime + dco.latency
                       + dco.window_fs(int'(coarse), int'(fine), int'(frac), 16 + int'(p))
                       + divider.delay;
            phase    = phase + (first - aligned_error - receiver.delay - replica.delay)
                       - (nominal + period + phase + modulation(nominal + period));
            aligning = 1'b0;
        end

    // ------------------------------------------------------------------------
    // Commands
    // ------------------------------------------------------------------------
    // One command a line, run in order at rises of ref_clk, so that a write
    // is taken by the logic at the fall that follows:
    //   write ADDRESS VALUE [NAME]
    //                         register write, both hexadecimal
    //   read ADDRESS          register read at the next rise, marked
    //                         read_ADDRESS=VALUE
    //   wait CYCLES           let CYCLES falls pass
    //   wait_lock CYCLES      until the lock output is high, at most CYCLES
    //   wait_status MASK VALUE CYCLES
    //                         until STATUS & MASK == VALUE, at most CYCLES
    //   mark NAME             NAME on the record line of the next fall
    //   drift STEPS           DCO period moved by STEPS local fine steps
    //   step PS               reference phase moved by PS from the next rise
    //   period FS             reference period from the next rise
    //   modulate PS HZ        reference phase modulation, 0 0 ends it
    //   align PS              reference placed at the next restart
    //   edges 1|0             osc rises to the edge file, marked edges_on
    //   check_lock 1|0        the lock assertion on or off
    //   end
    task automatic write_register(input int where, input int value, input string name);
        @(posedge ref_clk);
        write_name    = name;
        write_enable <= 1'b1;
        address      <= where[4:0];
        write_data   <= value[15:0];
        @(posedge ref_clk);
        write_enable <= 1'b0;
        address      <= STATUS;
    endtask

    initial begin : commands
        string path;
        string record_path;
        string edges_path;
        string line;
        string word;
        string name;
        int    fd;
        int    count;
        int    first;
        int    second;
        int    line_number;
        real   number;
        real   other;

        if (!$value$plusargs("commands=%s", path))
            $fatal(1, "model_bench: no +commands=FILE");
        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "model_bench: no +record=FILE");
        if (!$value$plusargs("edges=%s", edges_path))
            edges_path = "osc_edges.txt";
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model_bench: cannot open %s", path);
        record = $fopen(record_path, "w");
        edges  = $fopen(edges_path, "w");
        if (record == 0 || edges == 0)
            $fatal(1, "model_bench: cannot write %s or %s", record_path, edges_path);

        // reset, with a fall of rst_n so that flops clocked by div_clk see it
        #1;
        rst_n = 1'b0;
        repeat (2) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (2) @(negedge ref_clk);
        checking = 1'b1;

        line_number = 0;
        while ($fgets(line, fd) != 0) begin
            line_number = line_number + 1;
            count = $sscanf(line, "%s", word);
            if (count != 1)
                continue;
            if (word == "write") begin
                name  = "";
                count = $sscanf(line, "%s %h %h %s", word, first, second, name);
                if (count != 3 && count != 4)
                    $fatal(1, "model_bench: %s line %0d garbled: %s", path, line_number, line);
                write_register(first, second, name);
            end else if (word == "read") begin
                // The read port is combinational and the logic moves at falls,
                // so a look in the high half of ref_clk disturbs nothing.
                if ($sscanf(line, "%s %h", word, first) != 2)
                    $fatal(1, "model_bench: %s line %0d garbled: %s", path, line_number, line);
                @(posedge ref_clk);
                address = first[4:0];
                #1;
                marks   = {marks, $sformatf(" read_%02h=%04h", first[4:0], read_data)};
                address = STATUS;
            end else if (word == "wait") begin
                if ($sscanf(line, "%s %d", word, first) != 2)
                    $fatal(1, "model_bench: %s line %0d garbled: %s", path, line_number, line);
                repeat (first) @(negedge ref_clk);
            end else if (word == "wait_lock") begin
                if ($sscanf(line, "%s %d", word, first) != 2)
                    $fatal(1, "model_bench: %s line %0d garbled: %s", path, line_number, line);
                for (int i = 0; i < first && lock !== 1'b1; i++)
                    @(negedge ref_clk);
            end else if (word == "wait_status") begin
                if ($sscanf(line, "%s %h %h %d", word, first, second, count) != 4)
                    $fatal(1, "model_bench: %s line %0d garbled: %s", path, line_number, line);
                // 1 fs on, so that the port has returned to STATUS after a write
                #1;
                for (int i = 0; i < count && (read_data & first[15:0]) !== second[15:0]; i++)
                    @(negedge ref_clk);
            end else if (word == "mark") begin
                if ($sscanf(line, "%s %s", word, name) != 2)
                    $fatal(1, "model_bench: %s line %0d garbled: %s", path, line_number, line);
                marks = {marks, " ", name};
            end else if (word == "drift") begin
                if ($sscanf(line, "%s %f", word, number) != 2)
                    $fatal(1, "model_bench: %s line %0d garbled: %s", path, line_number, line);
                drift = number;
            end else if (word == "step") begin
                if ($sscanf(line, "%s %f", word, number) != 2)
                    $fatal(1, "model_bench: %s line %0d garbled: %s", path, line_number, line);
                @(posedge ref_clk);
                phase = phase + number * FS_PER_PS;
            end else if (word == "period") begin
                if ($sscanf(line, "%s %f", word, number) != 2 || !(number > 0.0))
                    $fatal(1, "model_bench: %s line %0d garbled: %s", path, line_number, line);
                @(posedge ref_clk);
                period = number;
            end else if (word == "modulate") begin
                if ($sscanf(line, "%s %f %f", word, number, other) != 3)
                    $fatal(1, "model_bench: %s line %0d garbled: %s", path, line_number, line);
                @(posedge ref_clk);
                amplitude     = number * FS_PER_PS;
                frequency     = other;
                modulation_on = nominal + period;
            end else if (word == "align") begin
                if ($sscanf(line, "%s %f", word, number) != 2)
                    $fatal(1, "model_bench: %s line %0d garbled: %s", path, line_number, line);
                aligning      = 1'b1;
                aligned_error = number * FS_PER_PS;
            end else if (word == "edges") begin
                if ($sscanf(line, "%s %d", word, first) != 2)
                    $fatal(1, "model_bench: %s line %0d garbled: %s", path, line_number, line);
                edges_on = (first != 0);
                if (edges_on)
                    marks = {marks, " edges_on"};
                else
                    marks = {marks, " edges_off"};
            end else if (word == "check_lock") begin
                if ($sscanf(line, "%s %d", word, first) != 2)
                    $fatal(1, "model_bench: %s line %0d garbled: %s", path, line_number, line);
                lock_check = (first != 0);
            end else if (word == "end") begin
                break;
            end else
                $fatal(1, "model_bench: %s line %0d unknown command: %s", path, line_number, line);
        end
        $fclose(fd);

        @(negedge ref_clk);
        #10;
        $fclose(record);
        $fclose(edges);
        $display("model_bench: done at cycle %0d", cycle);
        $finish(0);
    end

endmodule
