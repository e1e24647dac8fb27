// ----------------------------------------------------------------------------
// fretick_lock_detect.sv    lock and loss-of-lock detector
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module fretick_lock_detect (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       clear,
    input  logic       active,
    input  logic       late,
    input  logic       mask,
    input  logic       narrow,
    input  logic [9:0] integral,
    input  logic [7:0] divided_count,
    input  logic [2:0] lock_changes,
    input  logic [3:0] lock_span,
    input  logic [3:0] loss_run,
    input  logic [3:0] narrow_loss_run,
    output logic       lock,
    output logic       lock_next,
    output logic       confirmed,
    output logic       loss
);

    // ------------------------------------------------------------------------
    // Block of 16 windows
    // ------------------------------------------------------------------------
    // Lock is judged at the end of each block of 16 windows, over that block,
    // which needs no history of the integral. confirmed marks a block that
    // found lock, for the narrow gear, because the flag itself holds through
    // standby.
    logic [3:0] block;
    logic [2:0] changes;
    logic [9:0] low;
    logic [9:0] high;
    logic [7:0] block_start;
    logic       previous;
    logic       started;
    logic       turned;
    logic [2:0] changes_next;
    logic [9:0] low_next;
    logic [9:0] high_next;
    logic [7:0] divided;
    logic       block_end;
    logic       lock_found;

    assign turned       = started && (late != previous);
    assign changes_next = (turned && changes != 3'd7) ? changes + 3'd1 : changes;
    assign low_next     = (integral < low) ? integral : low;
    assign high_next    = (integral > high) ? integral : high;
    assign divided      = divided_count - block_start;
    assign block_end    = (block == 4'd15);
    // A divided clock a few percent off slips by less than a period in one
    // block, and one block in four then still counts 16. Two blocks in a row
    // slip by more than a period for any other N from 16 to 24.
    logic counted;
    logic counted_before;

    assign counted      = (divided == 8'd16);
    assign lock_found   = (changes_next >= lock_changes)
                          && ((high_next - low_next) <= {6'd0, lock_span})
                          && counted && counted_before;

    // ------------------------------------------------------------------------
    // Loss of lock
    // ------------------------------------------------------------------------
    logic [3:0] run;
    logic [3:0] run_next;
    logic [3:0] run_limit;
    logic       at_limit;
    logic       lost;

    assign run_next  = turned ? 4'd1 : (run == 4'd15) ? run : run + 4'd1;
    assign run_limit = narrow ? narrow_loss_run : loss_run;
    assign at_limit  = (integral == 10'd0) || (integral == 10'd1023);
    assign lost      = lock && !mask && ((run_next >= run_limit) || at_limit);

    // Value of the flag after this fall, for a lock output that drops at once
    always_comb
        if (clear)
            lock_next = 1'b0;
        else if (!active)
            lock_next = lock;
        else if (lost)
            lock_next = 1'b0;
        else
            lock_next = lock || (block_end && lock_found);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    always_ff @(negedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            block       <= 4'd0;
            changes     <= 3'd0;
            low         <= 10'd1023;
            high        <= 10'd0;
            block_start <= 8'd0;
            previous    <= 1'b0;
            started     <= 1'b0;
            run         <= 4'd0;
            lock        <= 1'b0;
            confirmed   <= 1'b0;
            loss        <= 1'b0;
            counted_before <= 1'b0;
        end else if (clear || !active) begin
            // An open loop keeps the flag and starts a new block when it
            // closes again, so a wake finds lock still set.
            block       <= 4'd0;
            changes     <= 3'd0;
            low         <= integral;
            high        <= integral;
            block_start <= divided_count;
            started     <= 1'b0;
            run         <= 4'd0;
            loss        <= 1'b0;
            confirmed   <= 1'b0;
            // The count of the block before an open spell still stands,
            // because the codes are held, so a wake can be judged after one
            // block.
            if (clear) begin
                lock           <= 1'b0;
                counted_before <= 1'b0;
            end
        end else begin
            previous <= late;
            started  <= 1'b1;
            run      <= mask ? 4'd0 : run_next;
            loss      <= lost;
            confirmed <= !lost && block_end && lock_found;
            if (lost)
                lock <= 1'b0;
            else if (block_end && lock_found)
                lock <= 1'b1;
            if (block_end) begin
                counted_before <= counted;
                block       <= 4'd0;
                changes     <= 3'd0;
                low         <= integral;
                high        <= integral;
                block_start <= divided_count;
            end else begin
                block   <= block + 4'd1;
                changes <= changes_next;
                low     <= low_next;
                high    <= high_next;
            end
        end
    end

endmodule
