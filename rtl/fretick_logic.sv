// ----------------------------------------------------------------------------
// fretick_logic.sv    loop logic of the Fretick PLL
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module fretick_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        late,
    input  logic        div_clk,
    input  logic        write_enable,
    input  logic [4:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,
    output logic [3:0]  coarse,
    output logic [5:0]  fine,
    output logic [3:0]  frac,
    output logic [3:0]  p,
    output logic        run,
    output logic        pd,
    output logic        load,
    output logic        lock
);

    logic              run_request;
    logic              close;
    logic              start;
    logic              auto_recal;
    logic [1:0]        mode;
    logic              divider_change;
    logic              preset;
    logic [13:0]       write_value;
    logic              trim_write;
    logic [5:0]        acquire_kp;
    logic [1:0]        acquire_ki;
    logic [3:0]        leave_run;
    logic [3:0]        leave_window;
    logic [2:0]        leave_changes;
    logic [5:0]        intermediate_kp;
    logic [1:0]        intermediate_ki;
    logic [4:0]        intermediate_length;
    logic [5:0]        track_kp;
    logic [1:0]        track_ki;
    logic [1:0]        track_m_log2;
    logic [5:0]        narrow_kp;
    logic [1:0]        narrow_ki;
    logic [1:0]        narrow_m_log2;
    logic [5:0]        relock_kp;
    logic [1:0]        relock_ki;
    logic [2:0]        lock_changes;
    logic [3:0]        lock_span;
    logic [3:0]        loss_run;
    logic [3:0]        narrow_loss_run;
    logic [2:0]        gear;
    logic [5:0]        kp;
    logic [1:0]        ki;
    logic [1:0]        m_log2;
    logic [9:0]        integral;
    logic signed [6:0] proportional;
    logic [9:0]        out;
    logic [7:0]        divided_count;
    logic              lock_found;
    logic              loss;

    localparam logic [1:0] MODE_RUN     = 2'd0;
    localparam logic [1:0] MODE_STANDBY = 2'd2;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    logic reset_meta;
    logic reset_n;

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end

    // ------------------------------------------------------------------------
    // Load toggle
    // ------------------------------------------------------------------------
    // Toggles at every fall, the falls at which the codes may move, so the
    // dither gate captures a code only once it has settled.
    always_ff @(negedge ref_clk or negedge reset_n)
        if (!reset_n)
            load <= 1'b0;
        else
            load <= !load;

    // ------------------------------------------------------------------------
    // Modes
    // ------------------------------------------------------------------------
    assign run = run_request && (mode != MODE_STANDBY);
    assign pd  = (mode == MODE_STANDBY);

    // ------------------------------------------------------------------------
    // Restart
    // ------------------------------------------------------------------------
    // The rise after run goes high releases the ring from a held divider, so
    // the decision taken there compares nothing. It is skipped, and the loop
    // acts from the decision one window after the release.
    logic released;
    logic active;

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            released <= 1'b0;
        else
            released <= run;

    assign active = run && released && close && (mode == MODE_RUN);

    // ------------------------------------------------------------------------
    // Coarse code
    // ------------------------------------------------------------------------
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            coarse <= 4'd8;
        else if (preset)
            coarse <= write_value[13:10];

    // ------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------
    fretick_regs registers (
        .ref_clk             (ref_clk),
        .rst_n               (rst_n),
        .write_enable        (write_enable),
        .address             (address),
        .write_data          (write_data),
        .read_data           (read_data),
        .gear                (gear),
        .integral            (integral),
        .out                 (out),
        .coarse              (coarse),
        .proportional        (proportional),
        .trim_offset         (8'd0),
        .state               (4'd0),
        .late                (late),
        .active              (active),
        .run                 (run),
        .pd                  (pd),
        .lock                (lock),
        .loss                (loss),
        .range_error         (1'b0),
        .run_request         (run_request),
        .close               (close),
        .start               (start),
        .auto_recal          (auto_recal),
        .mode                (mode),
        .p                   (p),
        .divider_change      (divider_change),
        .preset              (preset),
        .write_value         (write_value),
        .trim_write          (trim_write),
        .acquire_kp          (acquire_kp),
        .acquire_ki          (acquire_ki),
        .leave_run           (leave_run),
        .leave_window        (leave_window),
        .leave_changes       (leave_changes),
        .intermediate_kp     (intermediate_kp),
        .intermediate_ki     (intermediate_ki),
        .intermediate_length (intermediate_length),
        .track_kp            (track_kp),
        .track_ki            (track_ki),
        .track_m_log2        (track_m_log2),
        .narrow_kp           (narrow_kp),
        .narrow_ki           (narrow_ki),
        .narrow_m_log2       (narrow_m_log2),
        .relock_kp           (relock_kp),
        .relock_ki           (relock_ki),
        .lock_changes        (lock_changes),
        .lock_span           (lock_span),
        .loss_run            (loss_run),
        .narrow_loss_run     (narrow_loss_run)
    );

    fretick_gears gears (
        .ref_clk             (ref_clk),
        .rst_n               (rst_n),
        .restart             (preset),
        .active              (active),
        .relock              (1'b0),
        .lock                (lock_found),
        .late                (late),
        .acquire_kp          (acquire_kp),
        .acquire_ki          (acquire_ki),
        .leave_run           (leave_run),
        .leave_window        (leave_window),
        .leave_changes       (leave_changes),
        .intermediate_kp     (intermediate_kp),
        .intermediate_ki     (intermediate_ki),
        .intermediate_length (intermediate_length),
        .track_kp            (track_kp),
        .track_ki            (track_ki),
        .track_m_log2        (track_m_log2),
        .narrow_kp           (narrow_kp),
        .narrow_ki           (narrow_ki),
        .narrow_m_log2       (narrow_m_log2),
        .relock_kp           (relock_kp),
        .relock_ki           (relock_ki),
        .gear                (gear),
        .kp                  (kp),
        .ki                  (ki),
        .m_log2              (m_log2)
    );

    fretick_loop_filter loop_filter (
        .ref_clk             (ref_clk),
        .rst_n               (rst_n),
        .preset              (preset),
        .preset_value        (write_value[9:0]),
        .active              (active),
        .late                (late),
        .kp                  (kp),
        .ki                  (ki),
        .m_log2              (m_log2),
        .integral            (integral),
        .proportional        (proportional),
        .out                 (out)
    );

    fretick_div_counter div_counter (
        .div_clk             (div_clk),
        .ref_clk             (ref_clk),
        .rst_n               (rst_n),
        .count               (divided_count)
    );

    fretick_lock_detect lock_detect (
        .ref_clk             (ref_clk),
        .reset_n             (reset_n),
        .clear               (preset || divider_change),
        .active              (active),
        .late                (late),
        .mask                (gear == 3'd0 || gear == 3'd4),
        .narrow              (gear == 3'd3),
        .integral            (integral),
        .divided_count       (divided_count),
        .lock_changes        (lock_changes),
        .lock_span           (lock_span),
        .loss_run            (loss_run),
        .narrow_loss_run     (narrow_loss_run),
        .lock                (lock_found),
        .loss                (loss)
    );

    assign lock = lock_found;

    // Sequencer inputs, not yet in use
    logic unused;
    assign unused = ^{start, auto_recal, trim_write};

    // ------------------------------------------------------------------------
    // Codes
    // ------------------------------------------------------------------------
    assign fine = out[9:4];
    assign frac = out[3:0];

endmodule
