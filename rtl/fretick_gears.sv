// ----------------------------------------------------------------------------
// fretick_gears.sv    loop gears from acquisition to narrow
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module fretick_gears (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       active,
    input  logic       relock,
    input  logic       lock_confirmed,
    input  logic       late,
    input  logic [5:0] acquire_kp,
    input  logic [1:0] acquire_ki,
    input  logic [3:0] leave_run,
    input  logic [3:0] leave_window,
    input  logic [2:0] leave_changes,
    input  logic [5:0] intermediate_kp,
    input  logic [1:0] intermediate_ki,
    input  logic [4:0] intermediate_length,
    input  logic [5:0] track_kp,
    input  logic [1:0] track_ki,
    input  logic [1:0] track_m_log2,
    input  logic [5:0] narrow_kp,
    input  logic [1:0] narrow_ki,
    input  logic [1:0] narrow_m_log2,
    input  logic [5:0] relock_kp,
    input  logic [1:0] relock_ki,
    output logic [2:0] gear,
    output logic [5:0] kp,
    output logic [1:0] ki,
    output logic [1:0] m_log2
);

    localparam logic [2:0] GEAR_ACQUIRE      = 3'd0;
    localparam logic [2:0] GEAR_INTERMEDIATE = 3'd1;
    localparam logic [2:0] GEAR_TRACK        = 3'd2;
    localparam logic [2:0] GEAR_NARROW       = 3'd3;
    localparam logic [2:0] GEAR_RELOCK       = 3'd4;

    // ------------------------------------------------------------------------
    // Decision history
    // ------------------------------------------------------------------------
    logic [6:0] history;
    logic [3:0] depth;
    logic [3:0] run;
    logic [7:0] history_next;
    logic [3:0] depth_next;
    logic       sign_change;
    logic       second_of_run;
    logic       alternating;
    logic       mid_swing;
    logic [2:0] changes;

    assign history_next  = {history, late};
    assign depth_next    = (depth == 4'd8) ? depth : depth + 4'd1;
    assign sign_change   = (depth != 4'd0) && (late != history[0]);
    assign second_of_run = (depth >= 4'd2) && (late == history[0]) && (history[0] != history[1]);
    assign alternating   = (depth >= 4'd2) && (late != history[0]) && (history[0] != history[1]);
    assign mid_swing     = second_of_run || alternating;

    // Sign changes among the last leave_window decisions
    always_comb begin
        changes = 3'd0;
        for (int i = 0; i < 7; i++)
            if (i + 1 < int'(leave_window) && i + 1 < int'(depth_next)
                    && (history_next[i] != history_next[i + 1]))
                changes = changes + 3'd1;
    end

    // ------------------------------------------------------------------------
    // Gear change
    // ------------------------------------------------------------------------
    // Acquisition ends at a sign change that closes a run of leave_run equal
    // decisions, or on leave_changes sign changes among leave_window
    // decisions. It is not left at the first crossing after a start, which
    // can come while I still runs away from the lock code. A long run ends
    // only once the integral has turned the phase back, so the drift left is
    // below the intermediate kick. The intermediate gear ends at the second
    // decision of a run after intermediate_length windows, where I is near the
    // middle of its limit cycle. No change waits for a lock flag, except the
    // narrow gear, which sets the bandwidth once a block of windows has
    // found lock. It is entered, as tracking is, at the second decision of a
    // run, or within an alternation of decisions, where I is near the middle
    // of its limit cycle. The relock gear
    // hands over to the intermediate gear at its first sign change. Its
    // integral has then overshot the drift by a few LSB, more than tracking's
    // Kp can hold, so the phase would run on past the lock window.
    logic [4:0] windows;
    logic       narrow_due;
    logic [2:0] gear_next;
    logic [4:0] windows_next;
    logic       long_run;

    assign long_run = (leave_run != 4'd0) && (run >= leave_run);

    always_comb begin
        gear_next    = gear;
        windows_next = windows;
        case (gear)
            GEAR_ACQUIRE:
                if ((sign_change && long_run) || (changes >= leave_changes)) begin
                    gear_next    = GEAR_INTERMEDIATE;
                    windows_next = 5'd1;
                end
            GEAR_INTERMEDIATE:
                if (windows >= intermediate_length && second_of_run)
                    gear_next = (narrow_due || lock_confirmed) ? GEAR_NARROW : GEAR_TRACK;
                else if ((narrow_due || lock_confirmed) && alternating)
                    gear_next = GEAR_NARROW;
                else if (windows != 5'd31)
                    windows_next = windows + 5'd1;
            GEAR_TRACK:
                if ((narrow_due || lock_confirmed) && mid_swing)
                    gear_next = GEAR_NARROW;
            GEAR_RELOCK:
                if (sign_change) begin
                    gear_next    = GEAR_INTERMEDIATE;
                    windows_next = 5'd1;
                end
            default: ;
        endcase
    end

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gear       <= GEAR_ACQUIRE;
            windows    <= 5'd0;
            narrow_due <= 1'b0;
            history    <= 7'd0;
            depth      <= 4'd0;
            run        <= 4'd0;
        end else if (restart || !active) begin
            gear       <= relock ? GEAR_RELOCK : GEAR_ACQUIRE;
            windows    <= 5'd0;
            narrow_due <= 1'b0;
            history <= 7'd0;
            depth   <= 4'd0;
            run     <= 4'd0;
        end else begin
            gear       <= gear_next;
            windows    <= windows_next;
            narrow_due <= (narrow_due || lock_confirmed) && (gear_next != GEAR_NARROW);
            history <= history_next[6:0];
            depth   <= depth_next;
            run     <= sign_change ? 4'd1 : (run == 4'd15) ? run : run + 4'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Gear values
    // ------------------------------------------------------------------------
    // A new gear applies from the window after the decision that selects it.
    // The last acquisition kick then brakes the phase as it crosses zero.
    always_comb begin
        case (gear)
            GEAR_ACQUIRE: begin
                kp     = acquire_kp;
                ki     = acquire_ki;
                m_log2 = 2'd0;
            end
            GEAR_INTERMEDIATE: begin
                kp     = intermediate_kp;
                ki     = intermediate_ki;
                m_log2 = 2'd0;
            end
            GEAR_NARROW: begin
                kp     = narrow_kp;
                ki     = narrow_ki;
                m_log2 = narrow_m_log2;
            end
            GEAR_RELOCK: begin
                kp     = relock_kp;
                ki     = relock_ki;
                m_log2 = 2'd0;
            end
            default: begin
                kp     = track_kp;
                ki     = track_ki;
                m_log2 = track_m_log2;
            end
        endcase
    end

endmodule
