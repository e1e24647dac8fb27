// ----------------------------------------------------------------------------
// fretick_loop_filter.sv    integral and proportional loop filter
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module fretick_loop_filter (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              preset,
    input  logic [9:0]        preset_value,
    input  logic              load_code,
    input  logic [9:0]        code,
    input  logic              offset_on,
    input  logic [7:0]        offset,
    input  logic              active,
    input  logic              late,
    input  logic [5:0]        kp,
    input  logic [1:0]        ki,
    input  logic [1:0]        m_log2,
    output logic [9:0]        integral,
    output logic signed [6:0] proportional,
    output logic [9:0]        out
);

    // ------------------------------------------------------------------------
    // Decision and kick
    // ------------------------------------------------------------------------
    // Higher codes slow the ring, so a late edge moves both terms down.
    logic signed [3:0]  decision;
    logic signed [6:0]  kick;

    assign decision = late ? -4'sd1 : 4'sd1;
    assign kick     = late ? -$signed({1'b0, kp}) : $signed({1'b0, kp});

    // ------------------------------------------------------------------------
    // Integral window of M decisions
    // ------------------------------------------------------------------------
    logic [1:0]         window_count;
    logic signed [3:0]  window_sum;
    logic signed [3:0]  sum_next;
    logic [1:0]         window_last;
    logic               window_done;
    logic signed [11:0] step;

    assign sum_next    = window_sum + decision;
    assign window_last = (2'd1 << m_log2) - 2'd1;
    assign window_done = (window_count >= window_last);

    // Ties move nothing
    always_comb begin
        step = 12'sd0;
        if (window_done && sum_next > 4'sd0)
            step = $signed({10'd0, ki});
        else if (window_done && sum_next < 4'sd0)
            step = -$signed({10'd0, ki});
    end

    // ------------------------------------------------------------------------
    // Saturation
    // ------------------------------------------------------------------------
    function automatic logic [9:0] saturate(input logic signed [11:0] value);
        if (value < 12'sd0)
            saturate = 10'd0;
        else if (value > 12'sd1023)
            saturate = 10'd1023;
        else
            saturate = value[9:0];
    endfunction

    logic [9:0] integral_next;
    logic [9:0] out_next;
    logic [9:0] out_held;

    // I saturates on its own so that it never wraps
    assign integral_next = saturate($signed({2'b00, integral}) + step);
    assign out_next      = saturate($signed({2'b00, integral_next}) + $signed({{5{kick[6]}}, kick}));

    // Restart offset on the codes of the first window
    assign out_held      = offset_on ? saturate($signed({2'b00, integral})
                                                + $signed({{4{offset[7]}}, offset}))
                                     : integral;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            integral     <= 10'd512;
            proportional <= 7'sd0;
            out          <= 10'd512;
            window_count <= 2'd0;
            window_sum   <= 4'sd0;
        end else if (preset) begin
            integral     <= preset_value;
            proportional <= 7'sd0;
            out          <= preset_value;
            window_count <= 2'd0;
            window_sum   <= 4'sd0;
        end else if (load_code) begin
            integral     <= code;
            proportional <= 7'sd0;
            out          <= code;
            window_count <= 2'd0;
            window_sum   <= 4'sd0;
        end else if (!active) begin
            proportional <= 7'sd0;
            out          <= out_held;
            window_count <= 2'd0;
            window_sum   <= 4'sd0;
        end else begin
            integral     <= integral_next;
            proportional <= kick;
            out          <= out_next;
            window_count <= window_done ? 2'd0 : window_count + 2'd1;
            window_sum   <= window_done ? 4'sd0 : sum_next;
        end
    end

endmodule
