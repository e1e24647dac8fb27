// ----------------------------------------------------------------------------
// fretick_regs.sv    register port, settings and read-back
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module fretick_regs (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        write_enable,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,
    input  logic [1:0]  gear,
    input  logic [9:0]  integral,
    input  logic [9:0]  out,
    input  logic [6:0]  proportional,
    input  logic        late,
    input  logic        active,
    output logic        run,
    output logic        close,
    output logic [3:0]  p,
    output logic [3:0]  coarse,
    output logic        preset,
    output logic [9:0]  preset_value,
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
    output logic [1:0]  track_m_log2
);

    // ------------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------------
    localparam logic [3:0] ADDRESS_CONTROL      = 4'h0;
    localparam logic [3:0] ADDRESS_DIVIDER      = 4'h1;
    localparam logic [3:0] ADDRESS_CODES        = 4'h2;
    localparam logic [3:0] ADDRESS_ACQUIRE      = 4'h3;
    localparam logic [3:0] ADDRESS_LEAVE        = 4'h4;
    localparam logic [3:0] ADDRESS_INTERMEDIATE = 4'h5;
    localparam logic [3:0] ADDRESS_TRACK        = 4'h6;
    localparam logic [3:0] ADDRESS_STATUS       = 4'h8;
    localparam logic [3:0] ADDRESS_OUT          = 4'h9;
    localparam logic [3:0] ADDRESS_KICK         = 4'hA;

    // ------------------------------------------------------------------------
    // Reset values (tuned in the gear model)
    // ------------------------------------------------------------------------
    localparam logic [3:0] RESET_P                   = 4'd4;
    localparam logic [3:0] RESET_COARSE              = 4'd8;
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

    // ------------------------------------------------------------------------
    // Field checks
    // ------------------------------------------------------------------------
    logic       err_cfg;
    logic       divider_valid;
    logic       acquire_valid;
    logic       leave_valid;
    logic       intermediate_valid;
    logic       track_valid;
    logic       refused;

    function automatic logic ki_valid(input logic [1:0] value);
        ki_valid = (value == 2'd1) || (value == 2'd2);
    endfunction

    assign divider_valid      = (write_data[4:0] >= 5'd16) && (write_data[4:0] <= 5'd24)
                                && (write_data[15:5] == 11'd0);
    assign acquire_valid      = ki_valid(write_data[7:6]);
    assign leave_valid        = (write_data[7:4] >= 4'd2) && (write_data[7:4] <= 4'd8)
                                && (write_data[10:8] != 3'd0)
                                && ({1'b0, write_data[10:8]} < write_data[7:4]);
    assign intermediate_valid = ki_valid(write_data[7:6]);
    assign track_valid        = ki_valid(write_data[7:6]) && (write_data[9:8] != 2'd3);

    always_comb begin
        refused = 1'b0;
        if (write_enable)
            case (address)
                ADDRESS_DIVIDER:      refused = !divider_valid;
                ADDRESS_ACQUIRE:      refused = !acquire_valid;
                ADDRESS_LEAVE:        refused = !leave_valid;
                ADDRESS_INTERMEDIATE: refused = !intermediate_valid;
                ADDRESS_TRACK:        refused = !track_valid;
                default:              refused = 1'b0;
            endcase
    end

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    assign preset       = write_enable && (address == ADDRESS_CODES);
    assign preset_value = write_data[9:0];

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            run                 <= 1'b0;
            close               <= 1'b0;
            p                   <= RESET_P;
            coarse              <= RESET_COARSE;
            err_cfg             <= 1'b0;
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
        end else if (write_enable) begin
            // Refused writes keep the old value
            if (refused)
                err_cfg <= 1'b1;
            case (address)
                ADDRESS_CONTROL: begin
                    run   <= write_data[0];
                    close <= write_data[1];
                end
                // N is held as p = N - 16 and reads back as {1, p}
                ADDRESS_DIVIDER:
                    if (divider_valid)
                        p <= write_data[3:0];
                ADDRESS_CODES:
                    coarse <= write_data[13:10];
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
                // Writing a one to the flag clears it
                ADDRESS_STATUS:
                    if (write_data[2])
                        err_cfg <= 1'b0;
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Read-back
    // ------------------------------------------------------------------------
    logic [15:0] kick_extended;

    assign kick_extended = {{9{proportional[6]}}, proportional};

    always_comb begin
        case (address)
            ADDRESS_CONTROL:      read_data = {14'd0, close, run};
            ADDRESS_DIVIDER:      read_data = {11'd0, 1'b1, p};
            ADDRESS_CODES:        read_data = {2'd0, coarse, integral};
            ADDRESS_ACQUIRE:      read_data = {8'd0, acquire_ki, acquire_kp};
            ADDRESS_LEAVE:        read_data = {5'd0, leave_changes, leave_window, leave_run};
            ADDRESS_INTERMEDIATE: read_data = {3'd0, intermediate_length, intermediate_ki,
                                               intermediate_kp};
            ADDRESS_TRACK:        read_data = {6'd0, track_m_log2, track_ki, track_kp};
            ADDRESS_STATUS:       read_data = {9'd0, active, late, close, run, err_cfg, gear};
            ADDRESS_OUT:          read_data = {2'd0, coarse, out};
            ADDRESS_KICK:         read_data = kick_extended;
            default:              read_data = 16'd0;
        endcase
    end

endmodule
