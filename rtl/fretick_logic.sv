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
    output logic        lock,
    output logic        realign
);

    logic              control_write;
    logic              auto_recal;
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
    logic [7:0]        divided_rises;
    logic              closed;
    logic              relock;
    logic              load_code;
    logic [9:0]        code;
    logic              offset_on;
    logic [7:0]        offset;
    logic              clear_lock;
    logic              mask_loss;
    logic              range_error;
    logic [3:0]        state;
    logic              lock_found;
    logic              lock_next;
    logic              lock_confirmed;
    logic              loss;

    localparam logic [2:0] GEAR_ACQUIRE = 3'd0;
    localparam logic [2:0] GEAR_NARROW  = 3'd3;
    localparam logic [2:0] GEAR_RELOCK  = 3'd4;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // The register port, sequencer, gears and loop filter hold their state
    // until written, so a release of rst_n close to a fall cannot upset them.
    // They take rst_n directly, which keeps a write at the first fall after
    // reset. The flops that move on their own take the synchronised reset.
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
    // Restart
    // ------------------------------------------------------------------------
    // The rise after run goes high releases the ring from a held divider, and
    // the rise within a realign pulse restarts the divider alone. The
    // decision taken there compares nothing, so the fall after it is
    // skipped, and the loop acts from the decision one window later.
    // Decisions taken while run is low are discarded too, such as the one
    // between a wake's fall of pd and the rise of run, because the stopped
    // ring gives the detector no divided edge. The loop thus acts first on
    // the decision at the restarted ring's first divided edge.
    logic released;
    logic active;

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            released <= 1'b0;
        else
            released <= run;

    assign active = run && released && closed && !realign;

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
        .trim_offset         (offset),
        .state               (state),
        .late                (late),
        .active              (active),
        .run                 (run),
        .pd                  (pd),
        .lock                (lock),
        .loss                (loss),
        .range_error         (range_error),
        .control_write       (control_write),
        .auto_recal          (auto_recal),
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

    fretick_sequencer sequencer (
        .ref_clk             (ref_clk),
        .rst_n               (rst_n),
        .control_write       (control_write),
        .write_run           (write_value[0]),
        .write_close         (write_value[1]),
        .write_start         (write_value[2]),
        .write_mode          (write_value[5:4]),
        .divider_change      (divider_change),
        .preset              (preset),
        .preset_coarse       (write_value[13:10]),
        .trim_write          (trim_write),
        .trim_value          (write_value[7:0]),
        .late                (late),
        .divided_count       (divided_count),
        .active              (active),
        .relock_gear         (gear == GEAR_RELOCK),
        .lock_found          (lock_found),
        .lock_next           (lock_next),
        .lock_confirmed      (lock_confirmed),
        .loss                (loss),
        .auto_recal          (auto_recal),
        .run                 (run),
        .pd                  (pd),
        .realign             (realign),
        .coarse              (coarse),
        .closed              (closed),
        .relock              (relock),
        .load_code           (load_code),
        .code                (code),
        .offset_on           (offset_on),
        .offset              (offset),
        .clear_lock          (clear_lock),
        .mask_loss           (mask_loss),
        .lock                (lock),
        .range_error         (range_error),
        .state               (state)
    );

    fretick_gears gears (
        .ref_clk             (ref_clk),
        .rst_n               (rst_n),
        .restart             (preset || load_code),
        .active              (active),
        .relock              (relock),
        .lock_confirmed      (lock_confirmed),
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
        .load_code           (load_code),
        .code                (code),
        .offset_on           (offset_on),
        .offset              (offset),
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
        .count               (divided_count),
        .rise_count          (divided_rises)
    );

    fretick_lock_detect lock_detect (
        .ref_clk             (ref_clk),
        .reset_n             (reset_n),
        .clear               (clear_lock || preset || divider_change),
        .active              (active),
        .late                (late),
        .mask                (gear == GEAR_ACQUIRE || gear == GEAR_RELOCK || mask_loss),
        .narrow              (gear == GEAR_NARROW),
        .integral            (integral),
        .divided_count       (divided_rises),
        .lock_changes        (lock_changes),
        .lock_span           (lock_span),
        .loss_run            (loss_run),
        .narrow_loss_run     (narrow_loss_run),
        .lock                (lock_found),
        .lock_next           (lock_next),
        .confirmed           (lock_confirmed),
        .loss                (loss)
    );

    // ------------------------------------------------------------------------
    // Codes
    // ------------------------------------------------------------------------
    assign fine = out[9:4];
    assign frac = out[3:0];

endmodule
