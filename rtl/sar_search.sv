// ============================================================================
// sar_search.sv   successive-approximation search of code bits 4 to 0
// ============================================================================
`timescale 1ps/1fs

module sar_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       start,
    input  logic       word_valid,
    input  logic       word_current,
    input  logic [5:0] word_early,
    input  logic [5:0] word_late,
    input  logic [1:0] vote_words,
    input  logic [4:0] register_bits,
    output logic       decide,
    output logic       decided_keep,
    output logic [4:0] keep_bits,
    output logic [4:0] clear_bits,
    output logic [4:0] decided_bits,
    output logic       done,
    output logic       fail
);

    logic       active;
    logic [2:0] step_bit;
    logic [7:0] early_sum;
    logic [7:0] late_sum;
    logic [1:0] word_count;
    logic [1:0] repeats;

    logic [7:0] early_total;
    logic [7:0] late_total;
    logic       counted;
    logic       last_word;
    logic       empty;

    // ------------------------------------------------------------------------
    // Vote sums of the step's own epoch
    // ------------------------------------------------------------------------
    // word_current is high only for a word tagged with the epoch of the code
    // now applied, so no vote sampled at an older code enters a sum.
    assign counted     = enable && active && word_valid && word_current;
    assign early_total = early_sum + {2'd0, word_early};
    assign late_total  = late_sum + {2'd0, word_late};
    assign last_word   = (word_count == vote_words);
    assign empty       = (early_total == 8'd0) && (late_total == 8'd0);

    // ------------------------------------------------------------------------
    // Decision
    // ------------------------------------------------------------------------
    // More early votes keep the trial bit, more late votes clear it, and a
    // nonzero tie keeps it. The next lower bit is set as the next trial.
    always_comb begin
        keep_bits  = register_bits;
        clear_bits = register_bits;
        keep_bits[step_bit]  = 1'b1;
        clear_bits[step_bit] = 1'b0;
        if (step_bit != 3'd0) begin
            keep_bits[step_bit - 3'd1]  = 1'b1;
            clear_bits[step_bit - 3'd1] = 1'b1;
        end
    end

    assign decided_keep = (early_total >= late_total);
    assign decided_bits = decided_keep ? keep_bits : clear_bits;

    assign decide = counted && last_word && !empty;
    assign done   = decide && (step_bit == 3'd0);
    assign fail   = counted && last_word && empty && (repeats == 2'd2);

    // ------------------------------------------------------------------------
    // Step state
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active     <= 1'b0;
            step_bit   <= 3'd4;
            early_sum  <= 8'd0;
            late_sum   <= 8'd0;
            word_count <= 2'd0;
            repeats    <= 2'd0;
        end else if (!enable || start) begin
            active     <= start;
            step_bit   <= 3'd4;
            early_sum  <= 8'd0;
            late_sum   <= 8'd0;
            word_count <= 2'd0;
            repeats    <= 2'd0;
        end else if (counted) begin
            if (!last_word) begin
                early_sum  <= early_total;
                late_sum   <= late_total;
                word_count <= word_count + 2'd1;
            end else begin
                early_sum  <= 8'd0;
                late_sum   <= 8'd0;
                word_count <= 2'd0;
                if (empty) begin
                    repeats <= repeats + 2'd1;
                    if (repeats == 2'd2)
                        active <= 1'b0;
                end else begin
                    repeats <= 2'd0;
                    if (step_bit == 3'd0)
                        active <= 1'b0;
                    else
                        step_bit <= step_bit - 3'd1;
                end
            end
        end
    end

endmodule
