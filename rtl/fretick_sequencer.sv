// ----------------------------------------------------------------------------
// fretick_sequencer.sv    band search, restart trim and modes
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module fretick_sequencer (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       control_write,
    input  logic       write_run,
    input  logic       write_close,
    input  logic       write_start,
    input  logic [1:0] write_mode,
    input  logic       divider_change,
    input  logic       preset,
    input  logic [3:0] preset_coarse,
    input  logic       trim_write,
    input  logic [7:0] trim_value,
    input  logic       late,
    input  logic [7:0] divided_count,
    input  logic       active,
    input  logic       relock_gear,
    input  logic       lock_found,
    input  logic       lock_next,
    input  logic       lock_confirmed,
    input  logic       loss,
    input  logic       auto_recal,
    output logic       run,
    output logic       pd,
    output logic       realign,
    output logic [3:0] coarse,
    output logic       closed,
    output logic       relock,
    output logic       load_code,
    output logic [9:0] code,
    output logic       offset_on,
    output logic [7:0] offset,
    output logic       clear_lock,
    output logic       mask_loss,
    output logic       lock,
    output logic       range_error,
    output logic [3:0] state
);

    // ------------------------------------------------------------------------
    // States and modes
    // ------------------------------------------------------------------------
    localparam logic [3:0] STATE_OFF     = 4'd0;
    localparam logic [3:0] STATE_OPEN    = 4'd1;
    localparam logic [3:0] STATE_SEARCH  = 4'd2;
    localparam logic [3:0] STATE_TRIM    = 4'd3;
    localparam logic [3:0] STATE_CLOSED  = 4'd4;
    localparam logic [3:0] STATE_FREEZE  = 4'd5;
    localparam logic [3:0] STATE_STANDBY = 4'd6;
    localparam logic [3:0] STATE_ERROR   = 4'd7;

    localparam logic [1:0] MODE_RUN     = 2'd0;
    localparam logic [1:0] MODE_FREEZE  = 2'd1;
    localparam logic [1:0] MODE_STANDBY = 2'd2;

    localparam logic [5:0] FINE_COARSE_SEARCH = 6'd56;
    localparam logic [3:0] STEP_LAST_FINE     = 4'd7;
    localparam logic [3:0] STEP_CHECK         = 4'd8;
    localparam logic [2:0] TRIAL_LAST         = 3'd7;
    localparam logic [7:0] RESTART_FALLS      = 8'd1;

    // ------------------------------------------------------------------------
    // Search windows
    // ------------------------------------------------------------------------
    // Steps 0 to 3 set the coarse bits 3 to 0 at fine 56, steps 4 to 7 the
    // fine bits 5 to 2, and step 8 checks an end of the range. A step stops
    // the ring for one fall and raises run at the next. The ring restarts at
    // the rise that follows, and the window ends at the rise window reference
    // cycles later. The synchronised count lags by two falls, so the count
    // at the window's end is read two falls after it, and the count at the
    // start is the one of the fall before the restart, when the ring has
    // stopped for sure.
    logic [3:0] step;
    logic [7:0] timer;
    logic [7:0] window;
    logic [7:0] count_start;
    logic [7:0] divided;
    logic       fast;
    logic       decide;

    always_comb
        case (step)
            4'd5:    window = 8'd32;
            4'd6:    window = 8'd64;
            4'd7:    window = 8'd128;
            4'd8:    window = 8'd128;
            default: window = 8'd16;
        endcase

    // Divided falls are counted up to half a reference cycle after the
    // window's last rise, so the last divided rise came before that rise if
    // its fall, half a divided period later, is in the count. The decision
    // errs by the divider's duty error alone (2.5 ns at 40 %, 0.6 % of a
    // 16-cycle window). A count of rises read with the detector's decision
    // instead misread a trial about half a period fast as slow.
    // The divider holds div_clk high while run is low, so each restart
    // gives RESTART_FALLS falls, N / 2 osc cycles in, before its first
    // divided rise, and a trial is fast when the count holds the window's
    // falls beside them.
    assign divided = divided_count - count_start;
    assign fast    = (divided >= window + RESTART_FALLS);
    assign decide  = (timer == window + 8'd4);

    // ------------------------------------------------------------------------
    // Trial codes
    // ------------------------------------------------------------------------
    // Higher coarse codes speed the ring and higher fine codes slow it, so a
    // fast trial clears its coarse bit and keeps its fine bit.
    logic [5:0] fine_found;
    logic [3:0] coarse_next;
    logic [5:0] fine_next;
    logic [3:0] next_step;
    logic [3:0] coarse_trial;
    logic [5:0] fine_trial;
    logic       all_fast;
    logic       all_slow;
    logic       beyond_low;
    logic       beyond_high;
    logic       out_of_range;

    assign coarse_next = (step < 4'd4 && fast) ? coarse & ~(4'd8 >> step[1:0]) : coarse;
    assign fine_next   = (step >= 4'd4 && step <= STEP_LAST_FINE && !fast)
                         ? fine_found & ~(6'd32 >> step[1:0]) : fine_found;
    assign next_step   = step + 4'd1;

    // Codes of the next step
    logic [1:0] next_bit;
    logic [5:0] fine_base;

    assign next_bit     = next_step[1:0];
    assign fine_base    = (next_step == 4'd4) ? 6'd0 : fine_next;
    assign coarse_trial = (next_step < 4'd4) ? coarse_next | (4'd8 >> next_bit) : coarse_next;
    assign fine_trial   = (next_step < 4'd4) ? FINE_COARSE_SEARCH
                          : (next_step <= STEP_LAST_FINE) ? fine_base | (6'd32 >> next_bit)
                          : (coarse == 4'd0) ? 6'd63 : 6'd0;

    // Band 0 at fine 63 still fast, or band 15 at fine 0 still slow
    assign beyond_low   = (coarse == 4'd0) && all_fast && fast;
    assign beyond_high  = (coarse == 4'd15) && all_slow && !fast;
    assign out_of_range = beyond_low || beyond_high;

    // ------------------------------------------------------------------------
    // Restart trim
    // ------------------------------------------------------------------------
    // Each trial restarts the ring with the offset on the codes of the half
    // window up to the first fall, and reads the first decision. The offset
    // leaves the codes at that fall, so that it never reaches the second
    // comparison. A late edge means a slow start, and a lower code speeds the
    // ring. The step halves from 64 to 1 LSB, and the last trial moves by
    // 1 LSB again.
    logic [2:0]        trial;
    logic [1:0]        trial_timer;
    logic signed [7:0] trim_step;
    logic signed [8:0] offset_wide;
    logic signed [8:0] offset_moved;
    logic [7:0]        offset_next;
    logic              trimmed;

    assign trim_step    = (trial == TRIAL_LAST) ? 8'sd1 : (8'sd64 >>> trial);
    assign offset_wide  = {offset[7], offset};
    assign offset_moved = late ? offset_wide - {trim_step[7], trim_step}
                               : offset_wide + {trim_step[7], trim_step};
    assign offset_next  = (offset_moved > 9'sd127) ? 8'sd127
                          : (offset_moved < -9'sd128) ? -8'sd128 : offset_moved[7:0];

    // ------------------------------------------------------------------------
    // Events at this fall
    // ------------------------------------------------------------------------
    logic [1:0] mode;
    logic [1:0] mode_now;
    logic       control_on;
    logic       event_off;
    logic       event_search;
    logic       event_standby;
    logic       event_freeze;
    logic       event_wake;
    logic       event_thaw;
    logic       event_manual;
    logic       search_begin;
    logic       search_pending;
    logic       trim_pending;
    logic       relock_gate;
    logic [3:0] resume;
    logic       searching;
    logic       run_due;

    assign control_on    = control_write && write_run;
    assign mode_now      = control_write ? write_mode : mode;
    assign searching     = (state == STATE_SEARCH) || (state == STATE_TRIM);
    assign event_off     = control_write && !write_run;
    assign event_search  = (control_on && write_start)
                           || (divider_change && state != STATE_OFF)
                           || (loss && auto_recal && state == STATE_CLOSED);
    assign event_standby = control_on && (write_mode == MODE_STANDBY) && (state != STATE_STANDBY);
    assign event_freeze  = control_on && (write_mode == MODE_FREEZE) && (state != STATE_FREEZE)
                           && (state != STATE_OFF) && (state != STATE_STANDBY);
    assign event_wake    = control_on && (write_mode == MODE_RUN) && (state == STATE_STANDBY);
    assign event_thaw    = control_on && (write_mode == MODE_RUN) && (state == STATE_FREEZE);
    assign event_manual  = control_on && (write_mode == MODE_RUN) && !write_start
                           && ((state == STATE_OFF) || (state == STATE_OPEN)
                               || (state == STATE_CLOSED));
    assign search_begin  = (event_search && mode_now == MODE_RUN)
                           || ((event_wake || event_thaw) && search_pending);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= STATE_OFF;
            resume         <= STATE_OFF;
            mode           <= MODE_RUN;
            run            <= 1'b0;
            pd             <= 1'b0;
            realign        <= 1'b0;
            coarse         <= 4'd8;
            closed         <= 1'b0;
            relock         <= 1'b0;
            load_code      <= 1'b0;
            code           <= 10'd512;
            offset_on      <= 1'b0;
            offset         <= 8'sd0;
            clear_lock     <= 1'b0;
            mask_loss      <= 1'b0;
            range_error    <= 1'b0;
            step           <= 4'd0;
            timer          <= 8'd0;
            count_start    <= 8'd0;
            fine_found     <= 6'd0;
            all_fast       <= 1'b1;
            all_slow       <= 1'b1;
            trial          <= 3'd0;
            trial_timer    <= 2'd0;
            trimmed        <= 1'b0;
            search_pending <= 1'b0;
            trim_pending   <= 1'b0;
            relock_gate    <= 1'b0;
            run_due        <= 1'b0;
        end else begin
            load_code   <= 1'b0;
            run_due     <= 1'b0;
            clear_lock  <= 1'b0;
            range_error <= 1'b0;
            realign     <= 1'b0;
            if (control_write)
                mode <= write_mode;
            if (trim_write)
                offset <= trim_value;
            if (preset)
                coarse <= preset_coarse;
            // The flag is cleared one fall after a return from freeze
            if (lock_found && !clear_lock)
                mask_loss <= 1'b0;
            // After a restart the flag waits for a block judged in lock
            if (active && !relock_gear && lock_confirmed)
                relock_gate <= 1'b0;
            if (active)
                offset_on <= 1'b0;

            // ---- writes and mode changes ------------------------------------
            if (event_off) begin
                state      <= STATE_OFF;
                run        <= 1'b0;
                pd         <= (write_mode == MODE_STANDBY);
                closed     <= 1'b0;
                relock     <= 1'b0;
                offset_on  <= 1'b0;
                clear_lock <= 1'b1;
            end else if (event_search) begin
                // A search asked for in freeze or standby waits for run
                search_pending <= 1'b1;
                trim_pending   <= 1'b1;
                clear_lock     <= 1'b1;
                closed         <= 1'b0;
                relock         <= 1'b0;
                offset_on      <= 1'b0;
                if (mode_now == MODE_STANDBY) begin
                    state  <= STATE_STANDBY;
                    resume <= STATE_OFF;
                    run    <= 1'b0;
                    pd     <= 1'b1;
                end else if (mode_now == MODE_FREEZE) begin
                    state   <= STATE_FREEZE;
                    resume  <= STATE_OPEN;
                    run     <= !pd;
                    run_due <= pd;
                    pd      <= 1'b0;
                end
            end else if (event_standby) begin
                // The held codes take the learned offset, so that the ring
                // restarts on them at the wake
                resume    <= searching ? STATE_OFF : (state == STATE_FREEZE) ? resume : state;
                state     <= STATE_STANDBY;
                run       <= 1'b0;
                pd        <= 1'b1;
                closed    <= 1'b0;
                offset_on <= trimmed && !searching
                             && (state == STATE_CLOSED
                                 || (state == STATE_FREEZE && resume == STATE_CLOSED));
                if (searching)
                    search_pending <= 1'b1;
            end else if (event_freeze) begin
                resume    <= searching ? STATE_OPEN : state;
                state     <= STATE_FREEZE;
                run       <= 1'b1;
                closed    <= 1'b0;
                offset_on <= 1'b0;
                if (searching)
                    search_pending <= 1'b1;
            end else if (event_wake) begin
                // pd falls here and run rises at the next fall, so that the
                // bias settles for a whole reference cycle before the ring
                // restarts. The held codes keep the offset until then.
                pd        <= 1'b0;
                state     <= resume;
                run_due   <= (resume != STATE_OFF);
                if (resume == STATE_CLOSED) begin
                    closed      <= 1'b1;
                    relock      <= 1'b1;
                    relock_gate <= 1'b1;
                end
            end else if (event_thaw) begin
                // The ring keeps running and only the divider is realigned.
                // The loop closes in acquisition, with no offset, and loss of
                // lock is masked until lock returns.
                state <= resume;
                if (resume == STATE_CLOSED) begin
                    realign    <= 1'b1;
                    closed     <= 1'b1;
                    relock     <= 1'b0;
                    clear_lock <= 1'b1;
                    mask_loss  <= 1'b1;
                end
            end else if (event_manual) begin
                // Loop run by hand from the preset codes, one fall after pd
                // falls where it was high
                run     <= !pd;
                run_due <= pd;
                pd      <= 1'b0;
                closed  <= write_close;
                relock  <= 1'b0;
                state   <= write_close ? STATE_CLOSED : STATE_OPEN;
                if (write_close && state != STATE_CLOSED)
                    clear_lock <= 1'b1;
            end

            // ---- ring started one fall after pd fell ------------------------
            else if (run_due) begin
                run       <= 1'b1;
                offset_on <= 1'b0;
            end

            // ---- band search ------------------------------------------------
            else if (state == STATE_SEARCH) begin
                timer <= timer + 8'd1;
                if (timer == 8'd1)
                    run <= 1'b1;
                if (timer == 8'd3)
                    count_start <= divided_count;
                if (decide) begin
                    timer        <= 8'd1;
                    run          <= 1'b0;
                    step         <= next_step;
                    coarse       <= coarse_trial;
                    fine_found   <= (next_step <= STEP_LAST_FINE) ? fine_trial : fine_next;
                    load_code    <= 1'b1;
                    code         <= {fine_trial, 4'd0};
                    if (step >= 4'd4) begin
                        all_fast <= all_fast && fast;
                        all_slow <= all_slow && !fast;
                    end

                    if (step == STEP_LAST_FINE && (coarse == 4'd0 || coarse == 4'd15)
                            && (all_fast && fast || all_slow && !fast)) begin
                        // one more window at the end of the range
                    end else if (step == STEP_CHECK && out_of_range) begin
                        // The loop stays open at the end code
                        state       <= STATE_ERROR;
                        run         <= 1'b1;
                        load_code   <= 1'b0;
                        range_error <= 1'b1;
                    end else if (step >= STEP_LAST_FINE) begin
                        // Close in acquisition from the middle of the last step
                        state  <= STATE_CLOSED;
                        closed <= 1'b1;
                        code   <= {(step == STEP_CHECK) ? fine_found[5:2] : fine_next[5:2],
                                   2'd2, 4'd8};
                    end
                end
            end

            // ---- closing, with the ring stopped for one fall ----------------
            else if (state == STATE_CLOSED && !run) begin
                run       <= 1'b1;
                offset_on <= 1'b0;
            end

            // ---- restart trim after the first lock --------------------------
            else if (state == STATE_CLOSED && trim_pending && lock_found) begin
                state        <= STATE_TRIM;
                trim_pending <= 1'b0;
                trial        <= 3'd0;
                trial_timer  <= 2'd1;
                offset       <= 8'sd0;
                run          <= 1'b0;
                closed       <= 1'b0;
                offset_on    <= 1'b1;
            end else if (state == STATE_TRIM) begin
                trial_timer <= trial_timer + 2'd1;
                if (trial_timer == 2'd1) begin
                    run       <= 1'b1;
                    offset_on <= 1'b0;
                end
                if (trial_timer == 2'd3) begin
                    offset      <= offset_next;
                    trial_timer <= 2'd1;
                    trial       <= trial + 3'd1;
                    run         <= 1'b0;
                    offset_on   <= 1'b1;
                    if (trial == TRIAL_LAST) begin
                        // Close as after a wake, with the learned offset
                        state       <= STATE_CLOSED;
                        trimmed     <= 1'b1;
                        closed      <= 1'b1;
                        relock      <= 1'b1;
                        relock_gate <= 1'b1;
                    end
                end
            end

            // ---- first window of a search -----------------------------------
            if (search_begin) begin
                state          <= STATE_SEARCH;
                search_pending <= 1'b0;
                trim_pending   <= 1'b1;
                clear_lock     <= 1'b1;
                run_due        <= 1'b0;
                step           <= 4'd0;
                timer          <= 8'd1;
                all_fast       <= 1'b1;
                all_slow       <= 1'b1;
                run            <= 1'b0;
                pd             <= 1'b0;
                closed         <= 1'b0;
                relock         <= 1'b0;
                coarse         <= 4'd8;
                fine_found     <= 6'd0;
                load_code      <= 1'b1;
                code           <= {FINE_COARSE_SEARCH, 4'd0};
            end
        end
    end

    // ------------------------------------------------------------------------
    // Lock flag
    // ------------------------------------------------------------------------
    // Low from a restart until the trim and the relock gear have ended and a
    // block after them has been judged in lock. It is
    // taken from a flop, so that the PHY never sees a glitch on it, and it
    // falls at the very fall that opens the loop or loses lock.
    logic leaving;

    assign leaving = event_off || event_search || event_standby || event_freeze
                     || (event_manual && !write_close);

    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            lock <= 1'b0;
        else
            lock <= lock_next && (state == STATE_CLOSED) && !leaving && !trim_pending
                    && !relock_gate && !clear_lock;

endmodule
