// ============================================================================
// loop_filter.sv   second-order loop filter and search register
// ============================================================================
`timescale 1ps/1fs

module loop_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load_start,
    input  logic [5:0]  start_code,
    input  logic        load_trial,
    input  logic        search_write,
    input  logic [4:0]  search_bits,
    input  logic        track,
    input  logic        word_valid,
    input  logic [5:0]  word_early,
    input  logic [5:0]  word_late,
    input  logic [3:0]  kp_shift,
    input  logic [3:0]  ki_shift,
    input  logic [7:0]  decimation,
    output logic [15:0] accumulator,
    output logic [15:0] integral,
    output logic [5:0]  target_next
);

    localparam logic signed [16:0] IntegralLimit = 17'sd8191;

    logic [15:0]        accumulator_next;
    logic [15:0]        integral_next;
    logic signed [13:0] vote_sum;
    logic signed [13:0] vote_sum_next;
    logic [7:0]         word_count;
    logic [7:0]         word_count_next;

    // ------------------------------------------------------------------------
    // Loop update
    // ------------------------------------------------------------------------
    // Each word's vote difference is registered before it is summed. A
    // period's sign then sets the two signed steps, the integral takes its
    // step one word later and the accumulator one word after that, so each
    // adder has a WCLK path to itself.
    logic signed [6:0]  difference;
    logic               difference_valid;
    logic signed [13:0] vote_total;
    logic [7:0]         period;
    logic               period_end;
    logic               step_down;
    logic               sign_pending;
    logic               sign_pending_next;
    logic               integral_pending;
    logic               integral_pending_next;
    logic [15:0]        proportional_step;
    logic [15:0]        proportional_step_next;
    logic [15:0]        proportional_held;
    logic [15:0]        proportional_held_next;
    logic [15:0]        integral_step;
    logic [15:0]        integral_step_next;
    logic signed [16:0] integral_sum;
    logic [15:0]        integral_clamped;

    assign vote_total   = vote_sum + 14'(difference);
    assign period       = (decimation == 8'd0) ? 8'd1 : decimation;
    assign period_end   = (word_count + 8'd1 >= period);
    assign step_down    = (vote_total < 14'sd0);
    assign integral_sum = 17'($signed(integral)) + 17'($signed(integral_step));
    assign integral_clamped = (integral_sum > IntegralLimit)  ? 16'(IntegralLimit)
                            : (integral_sum < -IntegralLimit) ? 16'(-IntegralLimit)
                            : 16'(integral_sum);

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    always_comb begin
        accumulator_next       = accumulator;
        integral_next          = integral;
        vote_sum_next          = 14'sd0;
        word_count_next        = 8'd0;
        sign_pending_next      = 1'b0;
        integral_pending_next  = 1'b0;
        proportional_step_next = proportional_step;
        integral_step_next     = integral_step;
        proportional_held_next = proportional_held;

        if (load_start) begin
            accumulator_next = {start_code, 10'd0};
            integral_next    = 16'd0;
        end else if (load_trial) begin
            accumulator_next = (accumulator & 16'h8000) | 16'h4000;
            integral_next    = 16'd0;
        end else if (search_write) begin
            accumulator_next = (accumulator & 16'h83FF) | {1'b0, search_bits, 10'd0};
        end else if (track) begin
            if (integral_pending)
                accumulator_next = accumulator + proportional_held + integral;
            if (sign_pending) begin
                integral_next          = integral_clamped;
                integral_pending_next  = 1'b1;
                proportional_held_next = proportional_step;
            end
            if (!difference_valid) begin
                vote_sum_next   = vote_sum;
                word_count_next = word_count;
            end else if (!period_end) begin
                vote_sum_next   = vote_total;
                word_count_next = word_count + 8'd1;
            end else if (vote_total != 14'sd0) begin
                sign_pending_next      = 1'b1;
                proportional_step_next = step_down ? -(16'd1 << kp_shift) : (16'd1 << kp_shift);
                integral_step_next     = step_down ? -(16'd1 << ki_shift) : (16'd1 << ki_shift);
            end
        end
    end

    assign target_next = accumulator_next[15:10];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator       <= 16'd0;
            integral          <= 16'd0;
            difference        <= 7'sd0;
            difference_valid  <= 1'b0;
            vote_sum          <= 14'sd0;
            word_count        <= 8'd0;
            sign_pending      <= 1'b0;
            integral_pending  <= 1'b0;
            proportional_step <= 16'd0;
            integral_step     <= 16'd0;
            proportional_held <= 16'd0;
        end else begin
            accumulator       <= accumulator_next;
            integral          <= integral_next;
            difference        <= $signed({1'b0, word_early}) - $signed({1'b0, word_late});
            difference_valid  <= track && word_valid;
            vote_sum          <= vote_sum_next;
            word_count        <= word_count_next;
            sign_pending      <= sign_pending_next;
            integral_pending  <= integral_pending_next;
            proportional_step <= proportional_step_next;
            integral_step     <= integral_step_next;
            proportional_held <= proportional_held_next;
        end
    end

endmodule
