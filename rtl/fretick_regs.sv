// ----------------------------------------------------------------------------
// fretick_regs.sv    register port, settings and read-back
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module fretick_regs (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        write_enable,
    input  logic [4:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,
    input  logic [2:0]  gear,
    input  logic [9:0]  integral,
    input  logic [9:0]  out,
    input  logic [3:0]  coarse,
    input  logic [6:0]  proportional,
    input  logic [7:0]  trim_offset,
    input  logic [3:0]  state,
    input  logic        late,
    input  logic        active,
    input  logic        run,
    input  logic        pd,
    input  logic        lock,
    input  logic        loss,
    input  logic        range_error,
    output logic        control_write,
    output logic        auto_recal,
    output logic [3:0]  p,
    output logic        divider_change,
    output logic        preset,
    output logic [13:0] write_value,
    output logic        trim_write,
    output logic [5:0]  acquire_kp,
    output logic [1:0]  acquire_ki,
    output logic [3:0]  leave_run,
    output logic [3:0]  leave_window,
    output logic [2:0]  leave_changes,
    output logic [5:0]  intermediate_kp,
    output logic [1:0]  intermediate_ki,
    output logic [4:0]  intermediate_length,
    output logic [5:0]  track_kp,
    output logic [1:0]  track_ki,
    output logic [1:0]  track_m_log2,
    output logic [5:0]  narrow_kp,
    output logic [1:0]  narrow_ki,
    output logic [1:0]  narrow_m_log2,
    output logic [5:0]  relock_kp,
    output logic [1:0]  relock_ki,
    output logic [2:0]  lock_changes,
    output logic [3:0]  lock_span,
    output logic [3:0]  loss_run,
    output logic [3:0]  narrow_loss_run
);

    // ------------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------------
    localparam logic [4:0] ADDRESS_CONTROL      = 5'h00;
    localparam logic [4:0] ADDRESS_DIVIDER      = 5'h01;
    localparam logic [4:0] ADDRESS_CODES        = 5'h02;
    localparam logic [4:0] ADDRESS_ACQUIRE      = 5'h03;
    localparam logic [4:0] ADDRESS_LEAVE        = 5'h04;
    localparam logic [4:0] ADDRESS_INTERMEDIATE = 5'h05;
    localparam logic [4:0] ADDRESS_TRACK        = 5'h06;
    localparam logic [4:0] ADDRESS_NARROW       = 5'h07;
    localparam logic [4:0] ADDRESS_STATUS       = 5'h08;
    localparam logic [4:0] ADDRESS_OUT          = 5'h09;
    localparam logic [4:0] ADDRESS_KICK         = 5'h0A;
    localparam logic [4:0] ADDRESS_RELOCK       = 5'h0B;
    localparam logic [4:0] ADDRESS_LOCK         = 5'h0C;
    localparam logic [4:0] ADDRESS_TRIM         = 5'h0D;

    // ------------------------------------------------------------------------
    // Reset values (tuned in the gear model)
    // ------------------------------------------------------------------------
    localparam logic [3:0] RESET_P                   = 4'd4;
    localparam logic [5:0] RESET_ACQUIRE_KP          = 6'd25;
    localparam logic [1:0] RESET_ACQUIRE_KI          = 2'd2;
    localparam logic [3:0] RESET_LEAVE_RUN           = 4'd8;
    localparam logic [3:0] RESET_LEAVE_WINDOW        = 4'd8;
    localparam logic [2:0] RESET_LEAVE_CHANGES       = 3'd3;
    localparam logic [5:0] RESET_INTERMEDIATE_KP     = 6'd8;
    localparam logic [1:0] RESET_INTERMEDIATE_KI     = 2'd2;
    localparam logic [4:0] RESET_INTERMEDIATE_LENGTH = 5'd8;
    localparam logic [5:0] RESET_TRACK_KP            = 6'd4;
    localparam logic [1:0] RESET_TRACK_KI            = 2'd1;
    localparam logic [1:0] RESET_TRACK_M_LOG2        = 2'd0;
    localparam logic [5:0] RESET_NARROW_KP           = 6'd1;
    localparam logic [1:0] RESET_NARROW_KI           = 2'd1;
    localparam logic [1:0] RESET_NARROW_M_LOG2       = 2'd1;
    localparam logic [5:0] RESET_RELOCK_KP           = 6'd8;
    localparam logic [1:0] RESET_RELOCK_KI           = 2'd3;
    localparam logic [2:0] RESET_LOCK_CHANGES        = 3'd4;
    localparam logic [3:0] RESET_LOCK_SPAN           = 4'd8;
    localparam logic [3:0] RESET_LOSS_RUN            = 4'd8;
    localparam logic [3:0] RESET_NARROW_LOSS_RUN     = 4'd12;

    // ------------------------------------------------------------------------
    // Field checks
    // ------------------------------------------------------------------------
    logic divider_valid;
    logic control_valid;
    logic acquire_valid;
    logic leave_valid;
    logic intermediate_valid;
    logic track_valid;
    logic narrow_valid;
    logic relock_valid;
    logic lock_valid;
    logic refused;

    function automatic logic ki_valid(input logic [1:0] value);
        ki_valid = (value != 2'd0);
    endfunction

    assign control_valid      = (write_data[5:4] != 2'd3);
    assign divider_valid      = (write_data[4:0] >= 5'd16) && (write_data[4:0] <= 5'd24)
                                && (write_data[15:5] == 11'd0);
    assign acquire_valid      = ki_valid(write_data[7:6]);
    assign leave_valid        = (write_data[7:4] >= 4'd2) && (write_data[7:4] <= 4'd8)
                                && (write_data[10:8] != 3'd0)
                                && ({1'b0, write_data[10:8]} < write_data[7:4]);
    assign intermediate_valid = ki_valid(write_data[7:6]);
    assign track_valid        = ki_valid(write_data[7:6]) && (write_data[9:8] != 2'd3);
    assign narrow_valid       = ki_valid(write_data[7:6]) && (write_data[9:8] != 2'd3);
    assign relock_valid       = ki_valid(write_data[7:6]);
    assign lock_valid         = (write_data[2:0] != 3'd0) && (write_data[11:8] >= 4'd2)
                                && (write_data[15:12] >= 4'd2);

    always_comb begin
        refused = 1'b0;
        if (write_enable)
            case (address)
                ADDRESS_CONTROL:      refused = !control_valid;
                ADDRESS_DIVIDER:      refused = !divider_valid;
                ADDRESS_ACQUIRE:      refused = !acquire_valid;
                ADDRESS_LEAVE:        refused = !leave_valid;
                ADDRESS_INTERMEDIATE: refused = !intermediate_valid;
                ADDRESS_TRACK:        refused = !track_valid;
                ADDRESS_NARROW:       refused = !narrow_valid;
                ADDRESS_RELOCK:       refused = !relock_valid;
                ADDRESS_LOCK:         refused = !lock_valid;
                default:              refused = 1'b0;
            endcase
    end

    // ------------------------------------------------------------------------
    // Strobes
    // ------------------------------------------------------------------------
    // Each strobe is a write seen at the fall that takes it, so the blocks
    // behind act at that same fall.
    assign preset         = write_enable && (address == ADDRESS_CODES);
    assign write_value    = write_data[13:0];
    assign trim_write     = write_enable && (address == ADDRESS_TRIM);
    assign control_write  = write_enable && (address == ADDRESS_CONTROL) && control_valid;
    assign divider_change = write_enable && (address == ADDRESS_DIVIDER) && divider_valid
                            && (write_data[3:0] != p);

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    // These flops move only when written, so a release of rst_n close to a
    // fall cannot upset them. They take rst_n directly, which keeps a write
    // at the first fall after reset.
    logic       run_request;
    logic       close;
    logic [1:0] mode;
    logic       err_cfg;
    logic       err_range;
    logic       lost;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            run_request         <= 1'b0;
            close               <= 1'b0;
            auto_recal          <= 1'b0;
            mode                <= 2'd0;
            p                   <= RESET_P;
            err_cfg             <= 1'b0;
            err_range           <= 1'b0;
            lost                <= 1'b0;
            acquire_kp          <= RESET_ACQUIRE_KP;
            acquire_ki          <= RESET_ACQUIRE_KI;
            leave_run           <= RESET_LEAVE_RUN;
            leave_window        <= RESET_LEAVE_WINDOW;
            leave_changes       <= RESET_LEAVE_CHANGES;
            intermediate_kp     <= RESET_INTERMEDIATE_KP;
            intermediate_ki     <= RESET_INTERMEDIATE_KI;
            intermediate_length <= RESET_INTERMEDIATE_LENGTH;
            track_kp            <= RESET_TRACK_KP;
            track_ki            <= RESET_TRACK_KI;
            track_m_log2        <= RESET_TRACK_M_LOG2;
            narrow_kp           <= RESET_NARROW_KP;
            narrow_ki           <= RESET_NARROW_KI;
            narrow_m_log2       <= RESET_NARROW_M_LOG2;
            relock_kp           <= RESET_RELOCK_KP;
            relock_ki           <= RESET_RELOCK_KI;
            lock_changes        <= RESET_LOCK_CHANGES;
            lock_span           <= RESET_LOCK_SPAN;
            loss_run            <= RESET_LOSS_RUN;
            narrow_loss_run     <= RESET_NARROW_LOSS_RUN;
        end else begin
            // Flags set by the loop
            if (range_error)
                err_range <= 1'b1;
            if (loss)
                lost <= 1'b1;

            if (write_enable) begin
                // Refused writes keep the old value
                if (refused)
                    err_cfg <= 1'b1;
                case (address)
                    ADDRESS_CONTROL:
                        if (control_valid) begin
                            run_request <= write_data[0];
                            close       <= write_data[1];
                            auto_recal  <= write_data[3];
                            mode        <= write_data[5:4];
                        end
                    // N is held as p = N - 16 and reads back as {1, p}
                    ADDRESS_DIVIDER:
                        if (divider_valid)
                            p <= write_data[3:0];
                    ADDRESS_ACQUIRE:
                        if (acquire_valid) begin
                            acquire_kp <= write_data[5:0];
                            acquire_ki <= write_data[7:6];
                        end
                    ADDRESS_LEAVE:
                        if (leave_valid) begin
                            leave_run     <= write_data[3:0];
                            leave_window  <= write_data[7:4];
                            leave_changes <= write_data[10:8];
                        end
                    ADDRESS_INTERMEDIATE:
                        if (intermediate_valid) begin
                            intermediate_kp     <= write_data[5:0];
                            intermediate_ki     <= write_data[7:6];
                            intermediate_length <= write_data[12:8];
                        end
                    ADDRESS_TRACK:
                        if (track_valid) begin
                            track_kp     <= write_data[5:0];
                            track_ki     <= write_data[7:6];
                            track_m_log2 <= write_data[9:8];
                        end
                    ADDRESS_NARROW:
                        if (narrow_valid) begin
                            narrow_kp     <= write_data[5:0];
                            narrow_ki     <= write_data[7:6];
                            narrow_m_log2 <= write_data[9:8];
                        end
                    ADDRESS_RELOCK:
                        if (relock_valid) begin
                            relock_kp <= write_data[5:0];
                            relock_ki <= write_data[7:6];
                        end
                    ADDRESS_LOCK:
                        if (lock_valid) begin
                            lock_changes    <= write_data[2:0];
                            lock_span       <= write_data[7:4];
                            loss_run        <= write_data[11:8];
                            narrow_loss_run <= write_data[15:12];
                        end
                    // Writing a one to a flag clears it
                    ADDRESS_STATUS: begin
                        if (write_data[3])
                            err_cfg <= 1'b0;
                        if (write_data[4])
                            err_range <= 1'b0;
                        if (write_data[5])
                            lost <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Read-back
    // ------------------------------------------------------------------------
    logic [15:0] kick_extended;
    logic [15:0] trim_extended;

    assign kick_extended = {{9{proportional[6]}}, proportional};
    assign trim_extended = {{8{trim_offset[7]}}, trim_offset};

    always_comb begin
        case (address)
            ADDRESS_CONTROL:      read_data = {10'd0, mode, auto_recal, 1'b0, close, run_request};
            ADDRESS_DIVIDER:      read_data = {11'd0, 1'b1, p};
            ADDRESS_CODES:        read_data = {2'd0, coarse, integral};
            ADDRESS_ACQUIRE:      read_data = {8'd0, acquire_ki, acquire_kp};
            ADDRESS_LEAVE:        read_data = {5'd0, leave_changes, leave_window, leave_run};
            ADDRESS_INTERMEDIATE: read_data = {3'd0, intermediate_length, intermediate_ki,
                                               intermediate_kp};
            ADDRESS_TRACK:        read_data = {6'd0, track_m_log2, track_ki, track_kp};
            ADDRESS_NARROW:       read_data = {6'd0, narrow_m_log2, narrow_ki, narrow_kp};
            ADDRESS_STATUS:       read_data = {state, 1'b0, late, active, pd, run, lock, lost,
                                               err_range, err_cfg, gear};
            ADDRESS_OUT:          read_data = {2'd0, coarse, out};
            ADDRESS_KICK:         read_data = kick_extended;
            ADDRESS_RELOCK:       read_data = {8'd0, relock_ki, relock_kp};
            ADDRESS_LOCK:         read_data = {narrow_loss_run, loss_run, lock_span, 1'b0,
                                               lock_changes};
            ADDRESS_TRIM:         read_data = trim_extended;
            default:              read_data = 16'd0;
        endcase
    end

endmodule
