// ----------------------------------------------------------------------------
// fretick_logic.sv    loop logic of the Fretick PLL
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module fretick_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        late,
    input  logic        write_enable,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,
    output logic [3:0]  coarse,
    output logic [5:0]  fine,
    output logic [3:0]  frac,
    output logic [3:0]  p,
    output logic        run
);

    logic              close;
    logic              preset;
    logic [9:0]        preset_value;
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
    logic [1:0]        gear;
    logic [5:0]        kp;
    logic [1:0]        ki;
    logic [1:0]        m_log2;
    logic [9:0]        integral;
    logic signed [6:0] proportional;
    logic [9:0]        out;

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

    assign active = run && released && close;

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
        .proportional        (proportional),
        .late                (late),
        .active              (active),
        .run                 (run),
        .close               (close),
        .p                   (p),
        .coarse              (coarse),
        .preset              (preset),
        .preset_value        (preset_value),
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
        .track_m_log2        (track_m_log2)
    );

    fretick_gears gears (
        .ref_clk             (ref_clk),
        .rst_n               (rst_n),
        .restart             (preset),
        .active              (active),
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
        .gear                (gear),
        .kp                  (kp),
        .ki                  (ki),
        .m_log2              (m_log2)
    );

    fretick_loop_filter loop_filter (
        .ref_clk             (ref_clk),
        .rst_n               (rst_n),
        .preset              (preset),
        .preset_value        (preset_value),
        .active              (active),
        .late                (late),
        .kp                  (kp),
        .ki                  (ki),
        .m_log2              (m_log2),
        .integral            (integral),
        .proportional        (proportional),
        .out                 (out)
    );

    // ------------------------------------------------------------------------
    // Codes
    // ------------------------------------------------------------------------
    assign fine = out[9:4];
    assign frac = out[3:0];

endmodule
