// ============================================================================
// code_stepper_tb.sv   largest code step and decision words of code_stepper
// ============================================================================
`timescale 1ps/1fs

module code_stepper_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] target = 6'd0;
    logic       direct = 1'b0;
    logic       direct_keep = 1'b0;
    logic [5:0] keep_code = 6'd0;
    logic [5:0] clear_code = 6'd0;
    logic [5:0] target_next = 6'd0;
    logic       bump = 1'b0;
    logic [5:0] code_data;
    logic [5:0] code_edge;
    logic       settled;
    logic [3:0] epoch_gray;

    int         largest = 0;
    int         wrong_edge = 0;
    logic [5:0] previous;
    int         moved;

    always #8000 clk = ~clk;

    code_stepper dut (.*);

    // ------------------------------------------------------------------------
    // Step monitor
    // ------------------------------------------------------------------------
    always @(posedge clk) begin
        previous = code_data;
        #1;
        moved = int'(6'(code_data - previous));
        if (moved > 32)
            moved = 64 - moved;
        if (moved > largest)
            largest = moved;
        if (code_edge != 6'(code_data + 6'd16))
            wrong_edge++;
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    task automatic walk(input logic [5:0] to, output int words);
        @(negedge clk);
        target      = to;
        target_next = to;
        words = 0;
        do begin
            @(posedge clk);
            #1;
            words++;
        end while (!settled && words < 64);
    endtask

    task automatic decide(input logic keep, input int up, input int down, output int words,
                          output int bumps);
        logic [3:0] epoch_before;
        @(negedge clk);
        epoch_before = epoch_gray;
        keep_code   = 6'(code_data + 6'(up));
        clear_code  = 6'(code_data - 6'(down));
        target_next = keep ? keep_code : clear_code;
        direct      = 1'b1;
        direct_keep = keep;
        words = 0;
        bumps = 0;
        do begin
            @(posedge clk);
            #1;
            direct = 1'b0;
            target = target_next;
            words++;
            if (epoch_gray != epoch_before)
                bumps++;
            epoch_before = epoch_gray;
        end while (!settled && words < 64);
    endtask

    int words;
    int bumps;

    initial begin
        #20000 rst_n = 1'b1;

        walk(6'd20, words);
        $display("walk_0_20_words = %0d", words);
        walk(6'd63, words);
        $display("walk_20_63_words = %0d", words);
        walk(6'd5, words);
        $display("walk_63_5_words = %0d", words);

        decide(1'b1, 8, 8, words, bumps);
        $display("decide_keep_8_words = %0d", words);
        $display("decide_keep_8_bumps = %0d", bumps);
        decide(1'b0, 8, 8, words, bumps);
        $display("decide_clear_8_words = %0d", words);
        $display("decide_clear_8_bumps = %0d", bumps);
        decide(1'b1, 4, 4, words, bumps);
        $display("decide_keep_4_words = %0d", words);
        decide(1'b0, 0, 1, words, bumps);
        $display("decide_clear_1_words = %0d", words);
        walk(6'd16, words);
        decide(1'b0, 8, 8, words, bumps);
        $display("decide_clear_16_8_words = %0d", words);
        $display("decide_clear_16_8_bumps = %0d", bumps);

        $display("largest_step = %0d", largest);
        $display("wrong_edge_codes = %0d", wrong_edge);
        $finish;
    end

endmodule
