// ============================================================================
// code_stepper.sv   slew-limited interpolator code and epoch counter
// ============================================================================
`timescale 1ps/1fs

module code_stepper (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] target,
    input  logic       direct,
    input  logic       direct_keep,
    input  logic [5:0] keep_code,
    input  logic [5:0] clear_code,
    input  logic [5:0] target_next,
    input  logic       bump,
    output logic [5:0] code_data,
    output logic [5:0] code_edge,
    output logic       settled,
    output logic [3:0] epoch_gray
);

    // At most 4 codes (62.5 ps) a word. A step of 8 codes left an ideal CK
    // pulse of exactly 375 ps, and pi6's update timing needs the rest.
    localparam int StepLimit = 4;

    // ------------------------------------------------------------------------
    // Step toward a code the shorter way round
    // ------------------------------------------------------------------------
    // A move across a quadrant boundary is cut to one code, taken from the
    // quadrant's end code. On the drawn pi6 at typical a step of 4 codes down
    // across a boundary (64 to 60) gave a 290 ps CK pulse, and one code down
    // across the same boundary 389 ps.
    function automatic logic [5:0] toward(input logic [5:0] from, input logic [5:0] to);
        logic [5:0] distance;
        logic       up;
        logic [5:0] next;
        distance = to - from;
        up       = (distance < 6'd32);
        if (distance <= 6'(StepLimit) || distance >= 6'(64 - StepLimit))
            next = to;
        else if (up)
            next = from + 6'(StepLimit);
        else
            next = from - 6'(StepLimit);

        if (next[5:4] != from[5:4] && next != from + 6'd1 && next != from - 6'd1) begin
            if (up)
                next = (from[3:0] == 4'hF) ? from + 6'd1 : {from[5:4], 4'hF};
            else
                next = (from[3:0] == 4'h0) ? from - 6'd1 : {from[5:4], 4'h0};
        end
        return next;
    endfunction

    // A search decision is applied in the word that makes it, so both of its
    // outcomes are limited from registered codes and the votes only pick one.
    // A decision of 8 codes takes two or three words through the limiter, and
    // the new trial counts as settled only when the code has reached it.
    // A decision is made only on a settled trial, where the code equals the
    // target, so the outcomes step from the target. That keeps their logic
    // off code_data, whose flops also drive CODE_DATA and CODE_EDGE.
    logic [5:0] stepped;
    logic [5:0] keep_stepped;
    logic [5:0] clear_stepped;
    logic [5:0] code_next;
    logic       moves;

    assign stepped       = toward(code_data, target);
    assign keep_stepped  = toward(target, keep_code);
    assign clear_stepped = toward(target, clear_code);

    assign code_next = !direct     ? stepped
                     : direct_keep ? keep_stepped
                     :               clear_stepped;
    assign moves     = !direct     ? (target != code_data)
                     : direct_keep ? (keep_code != target)
                     :               (clear_code != target);

    // ------------------------------------------------------------------------
    // Code epoch
    // ------------------------------------------------------------------------
    // The Gray code of the following epoch is kept ready in a register.
    logic [3:0] epoch;
    logic [3:0] epoch_gray_following;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_data            <= 6'd0;
            code_edge            <= 6'd16;
            settled              <= 1'b1;
            epoch                <= 4'd0;
            epoch_gray           <= 4'd0;
            epoch_gray_following <= 4'd1;
        end else begin
            code_data <= code_next;
            code_edge <= code_next + 6'd16;
            settled   <= (code_next == target_next);
            if (moves || bump) begin
                epoch                <= epoch + 4'd1;
                epoch_gray           <= epoch_gray_following;
                epoch_gray_following <= (epoch + 4'd2) ^ ((epoch + 4'd2) >> 1);
            end
        end
    end

endmodule
