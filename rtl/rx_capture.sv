// ============================================================================
// rx_capture.sv   demux beat capture and code epoch tagging
// ============================================================================
`timescale 1ps/1fs

module rx_capture (
    input  logic       rclk,
    input  logic       rst_n,
    input  logic [7:0] rx_data,
    input  logic [7:0] rx_edge,
    input  logic [3:0] epoch_gray,
    output logic [7:0] beat_data,
    output logic [7:0] beat_edge,
    output logic       beat_prev,
    output logic [3:0] beat_tag
);

    // ------------------------------------------------------------------------
    // Epoch synchroniser and settle delay
    // ------------------------------------------------------------------------
    // Two stages synchronise the Gray epoch and two more hold it back by 8 ns,
    // so a beat takes a new epoch only if its oldest sample came at least 4 ns
    // after pi6 applied the code. The second stage changes 4.5 to 9 ns after
    // the WCLK edge, pi6 applies the code within 4 ns of that edge, and the
    // oldest sample of a beat is up to 8.5 ns older than its RCLK edge.
    logic [3:0] epoch_meta;
    logic [3:0] epoch_sync;
    logic [3:0] epoch_settling;
    logic [3:0] epoch_settled;

    always_ff @(posedge rclk or negedge rst_n) begin
        if (!rst_n) begin
            epoch_meta     <= 4'd0;
            epoch_sync     <= 4'd0;
            epoch_settling <= 4'd0;
            epoch_settled  <= 4'd0;
        end else begin
            epoch_meta     <= epoch_gray;
            epoch_sync     <= epoch_meta;
            epoch_settling <= epoch_sync;
            epoch_settled  <= epoch_settling;
        end
    end

    // ------------------------------------------------------------------------
    // Beat capture
    // ------------------------------------------------------------------------
    always_ff @(posedge rclk or negedge rst_n) begin
        if (!rst_n) begin
            beat_data <= 8'd0;
            beat_edge <= 8'd0;
            beat_prev <= 1'b0;
            beat_tag  <= 4'd0;
        end else begin
            beat_data <= rx_data;
            beat_edge <= rx_edge;
            beat_prev <= beat_data[7];
            beat_tag  <= epoch_settled;
        end
    end

endmodule
