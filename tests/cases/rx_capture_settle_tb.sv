// ============================================================================
// rx_capture_settle_tb.sv   epoch settle delay of rx_capture over RCLK phase
// ============================================================================
`timescale 1ps/1fs

module rx_capture_settle_tb;

    localparam int RclkPs   = 4000;
    localparam int OffsetPs = 100;

    logic       rclk = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] rx_data = 8'd0;
    logic [7:0] rx_edge = 8'd0;
    logic [3:0] epoch_gray = 4'd0;
    logic [7:0] beat_data;
    logic [7:0] beat_edge;
    logic       beat_prev;
    logic [3:0] beat_tag;

    always #(RclkPs / 2) rclk = ~rclk;

    rx_capture dut (.*);

    // ------------------------------------------------------------------------
    // Tag delay at each phase of the epoch change
    // ------------------------------------------------------------------------
    // Each change sits 50 ps off an RCLK edge to avoid a race in the bench.
    realtime changed_at;
    realtime delay;
    realtime earliest_new = 1.0e9;
    realtime latest_old = 0.0;
    int      changes = 0;

    initial begin
        #10050 rst_n = 1'b1;
        #40000;
        for (int offset = 50; offset < RclkPs; offset += OffsetPs) begin
            @(posedge rclk);
            #(offset);
            epoch_gray = epoch_gray ^ 4'd1;
            changed_at = $realtime;
            changes++;
            forever begin
                @(posedge rclk);
                #1;
                delay = $realtime - 1 - changed_at;
                if (beat_tag == epoch_gray) begin
                    if (delay < earliest_new)
                        earliest_new = delay;
                    break;
                end
                if (delay > latest_old)
                    latest_old = delay;
            end
            #(10 * RclkPs);
        end
        $display("changes = %0d", changes);
        $display("earliest_new_ps = %0.1f", earliest_new);
        $display("latest_old_ps = %0.1f", latest_old);
        $finish;
    end

endmodule
