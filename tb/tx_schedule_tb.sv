// ============================================================================
// tx_schedule_tb.sv   tx_gearbox outputs for a write slot schedule
// ============================================================================
`timescale 1ps/1fs

module tx_schedule_tb;

    localparam int MaximumWords = 256;

    logic        wclk = 1'b0;
    logic        tclk = 1'b0;
    logic        rst_w_n = 1'b0;
    logic        rst_t_n = 1'b0;
    logic [1:0]  slot = 2'd0;
    logic [31:0] slot_data = 32'd0;
    logic [3:0]  tx_data;
    logic [3:0]  tx_dqs;
    logic [3:0]  tx_dqs_b;
    logic        tx_oe;
    logic        tx_dqs_oe;

    tx_gearbox dut (.*);

    // WCLK and TCLK rise together at every word boundary
    always #8000 wclk = !wclk;
    always #1000 tclk = !tclk;

    // ------------------------------------------------------------------------
    // Schedule
    // ------------------------------------------------------------------------
    // One word a line: slot in bits 33:32, data in bits 31:0.
    logic [33:0] schedule [MaximumWords];
    string       path;
    int          words;
    int          cycle = 0;
    int          word = -1;
    logic        started = 1'b0;

    initial begin
        if (!$value$plusargs("schedule=%s", path) || !$value$plusargs("words=%d", words)) begin
            $display("error: +schedule=FILE and +words=N are needed");
            $finish;
        end
        if (words < 1 || words > MaximumWords) begin
            $display("error: %0d words, 1 to %0d allowed", words, MaximumWords);
            $finish;
        end
        for (int index = 0; index < MaximumWords; index++)
            schedule[index] = 'x;
        $readmemh(path, schedule, 0, words - 1);
        for (int index = 0; index < words; index++)
            if ($isunknown(schedule[index])) begin
                $display("error: schedule word %0d is unknown", index);
                $finish;
            end
    end

    // resets released away from the clock edges
    initial begin
        #40500;
        rst_w_n = 1'b1;
        rst_t_n = 1'b1;
    end

    // Slot and data change half a word after each WCLK edge, as from the
    // sequencer's flops, so word k is sampled at the start of TCLK cycle 8k.
    always @(negedge wclk) begin
        if (rst_w_n) begin
            word++;
            if (word < words) begin
                slot      <= schedule[word][33:32];
                slot_data <= schedule[word][31:0];
            end else begin
                slot      <= 2'd0;
                slot_data <= 32'd0;
            end
        end
    end

    always @(posedge wclk)
        if (word >= 0)
            started <= 1'b1;

    // ------------------------------------------------------------------------
    // Outputs, one line a TCLK cycle
    // ------------------------------------------------------------------------
    initial $display("tx_schedule cycle data dqs dqs_b oe dqs_oe");

    always @(posedge tclk) begin
        #500;
        if (started) begin
            $display("tx %0d %b %b %b %b %b", cycle, tx_data, tx_dqs, tx_dqs_b, tx_oe, tx_dqs_oe);
            cycle++;
            if (cycle == 8 * (words + 2)) begin
                $display("tx_schedule end %0d cycles", cycle);
                $finish;
            end
        end
    end

endmodule
