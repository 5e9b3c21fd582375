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
    // The first stage samples on the falling edge and SettleStages more follow
    // on the rising edge, so a beat takes a new epoch only if its RCLK edge
    // comes more than 18 ns (2 + 4 x 4) after the WCLK edge that changed the
    // code. The drawn pi6 takes a code up to 5.3 ns after that edge (6 output
    // edges at slow), and the beat holding the last sample at the old code is
    // captured 8.25 ns later plus the RCLK delay and the phase step, at most
    // 14.1 ns after the edge at slow. The 3.9 ns left covers code lines that
    // settle late.
    localparam int SettleStages = 4;

    logic [3:0]                  epoch_meta;
    logic [4*SettleStages-1:0]   epoch_pipe;
    logic [3:0]                  epoch_settled;

    always_ff @(negedge rclk or negedge rst_n) begin
        if (!rst_n)
            epoch_meta <= 4'd0;
        else
            epoch_meta <= epoch_gray;
    end

    always_ff @(posedge rclk or negedge rst_n) begin
        if (!rst_n)
            epoch_pipe <= '0;
        else
            epoch_pipe <= {epoch_pipe[4*SettleStages-5:0], epoch_meta};
    end

    assign epoch_settled = epoch_pipe[4*SettleStages-1 -: 4];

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
