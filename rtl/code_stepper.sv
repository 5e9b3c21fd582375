// ============================================================================
// code_stepper.sv   slew-limited interpolator code and epoch counter
// ============================================================================
`timescale 1ps/1fs

module code_stepper (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] target,
    input  logic       direct,
    input  logic [5:0] direct_code,
    input  logic [5:0] target_next,
    input  logic       bump,
    output logic [5:0] code_data,
    output logic [5:0] code_edge,
    output logic       settled,
    output logic [3:0] epoch_gray
);

    // ------------------------------------------------------------------------
    // Step toward the target the shorter way round
    // ------------------------------------------------------------------------
    // At most 8 codes a word, so pi6 never sees a change that could make a
    // clock pulse shorter than 375 ps. A search decision moves the code by at
    // most 8 from a settled trial, so it is applied directly and its vote
    // compare does not pass through the slew limiter.
    logic [5:0] distance;
    logic [5:0] stepped;
    logic [5:0] code_next;
    logic       moves;

    assign distance = target - code_data;

    always_comb begin
        if (distance <= 6'd8 || distance >= 6'd56)
            stepped = target;
        else if (distance < 6'd32)
            stepped = code_data + 6'd8;
        else
            stepped = code_data - 6'd8;
    end

    assign code_next = direct ? direct_code : stepped;
    assign moves     = direct ? (direct_code != code_data) : (distance != 6'd0);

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
