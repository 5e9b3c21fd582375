// ============================================================================
// code_stepper_walk_tb.sv   codes that code_stepper walks through to targets
// ============================================================================
`timescale 1ps/1fs

module code_stepper_walk_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [5:0] target = 6'd0;
    logic [5:0] code_data;
    logic [5:0] code_edge;
    logic       settled;
    logic [3:0] epoch_gray;

    logic [5:0] targets [0:255];
    int         count;
    int         words;

    always #8000 clk = ~clk;

    code_stepper dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .target      (target),
        .direct      (1'b0),
        .direct_keep (1'b0),
        .keep_code   (6'd0),
        .clear_code  (6'd0),
        .target_next (target),
        .bump        (1'b0),
        .code_data   (code_data),
        .code_edge   (code_edge),
        .settled     (settled),
        .epoch_gray  (epoch_gray)
    );

    initial begin
        string path;
        if (!$value$plusargs("targets=%s", path) || !$value$plusargs("count=%d", count))
            $fatal(1, "code_stepper_walk_tb: +targets=FILE and +count=N are needed");
        $readmemh(path, targets);
        #20000 rst_n = 1'b1;
        for (int index = 0; index < count; index++) begin
            @(negedge clk);
            target = targets[index];
            words = 0;
            do begin
                @(posedge clk);
                #1;
                $display("code = %0d", code_data);
                words++;
            end while (!settled && words < 64);
        end
        $display("targets = %0d", count);
        $finish;
    end

endmodule
