// ============================================================================
// prbs.sv   PRBS-7 and PRBS-15 word generator and checker
// ============================================================================
`timescale 1ps/1fs

module prbs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        generate_restart,
    input  logic        generate_advance,
    input  logic        generate_long,
    output logic [31:0] generate_word,

    input  logic        word_valid,
    input  logic        word_restart,
    input  logic [31:0] word_data,
    input  logic        check_long,
    output logic        short_ok,
    input  logic        count_errors,
    input  logic        clear_errors,
    output logic [15:0] error_count
);

    // ------------------------------------------------------------------------
    // Generator
    // ------------------------------------------------------------------------
    // Stage 1 is bit 0 and the newest, so b[n] = b[n-6] ^ b[n-7] for PRBS-7
    // and b[n] = b[n-14] ^ b[n-15] for PRBS-15. PRBS-7 uses the low 7 stages.
    logic [14:0] state;
    logic [14:0] state_next;

    function automatic logic [31:0] sequence_word(input logic [14:0] seed, input logic long_order);
        logic [14:0] shift;
        logic        bit_new;
        shift = seed;
        for (int index = 0; index < 32; index++) begin
            bit_new = long_order ? (shift[14] ^ shift[13]) : (shift[6] ^ shift[5]);
            sequence_word[index] = bit_new;
            shift = {shift[13:0], bit_new};
        end
    endfunction

    assign generate_word = generate_long ? sequence_word(state, 1'b1) : sequence_word(state, 1'b0);

    // After 32 steps stage k holds the word's bit 32 - k.
    always_comb begin
        for (int index = 0; index < 15; index++)
            state_next[index] = generate_word[31 - index];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= 15'h7FFF;
        else if (generate_restart)
            state <= 15'h7FFF;
        else if (generate_advance)
            state <= state_next;
    end

    // ------------------------------------------------------------------------
    // Self-synchronising checker
    // ------------------------------------------------------------------------
    // history holds the last 15 received bits, bit 14 the newest. It is
    // stale for the first word after a FIFO flush, which is not counted.
    logic [14:0] history;
    logic        history_valid;
    logic [46:0] stream;
    logic [31:0] short_errors;
    logic [31:0] long_errors;
    logic        selected_ok;

    assign stream = {word_data, history};

    always_comb begin
        for (int index = 0; index < 32; index++) begin
            short_errors[index] = stream[15 + index] ^ stream[9 + index] ^ stream[8 + index];
            long_errors[index]  = stream[15 + index] ^ stream[1 + index] ^ stream[index];
        end
    end

    assign short_ok    = (short_errors == 32'd0);
    assign selected_ok = check_long ? (long_errors == 32'd0) : short_ok;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history       <= 15'd0;
            history_valid <= 1'b0;
        end else begin
            if (word_valid)
                history <= word_data[31:17];
            if (word_restart)
                history_valid <= 1'b0;
            else if (word_valid)
                history_valid <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Error counter
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            error_count <= 16'd0;
        else if (clear_errors)
            error_count <= 16'd0;
        else if (count_errors && word_valid && history_valid && !selected_ok && error_count != 16'hFFFF)
            error_count <= error_count + 16'd1;
    end

endmodule
