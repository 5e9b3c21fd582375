// ============================================================================
// div4.sv   divide-by-four of the data clock, demux load
// ============================================================================
// RCLK rises rclk_delay_ps after every fourth CK rise (count 0) and falls
// rclk_delay_ps after count 2. LD is high from the CK fall of count 3 to the
// CK fall of count 0, each edge LOAD_CLK_Q_PS late, so that every demux4
// loads on its own clock exactly once a word. The count at power-up is the
// divider's phase.
`timescale 1ps/1fs

module div4 #(
    parameter real LOAD_CLK_Q_PS = 100.0
) (
    input  logic       CK,
    input  logic [1:0] PHASE,
    output logic       RCLK,
    output logic       LD
);
  import duffel_params::*;

  int count = -1;

  initial begin
    RCLK = 0;
    LD   = 0;
  end

  always @(posedge CK) begin
    count = (count < 0) ? int'(PHASE) : (count + 1) % 4;
    if (count == 0) RCLK <= #(rclk_delay_ps) 1'b1;
    if (count == 2) RCLK <= #(rclk_delay_ps) 1'b0;
  end

  always @(negedge CK) begin
    if (count == 3) LD <= #(LOAD_CLK_Q_PS) 1'b1;
    if (count == 0) LD <= #(LOAD_CLK_Q_PS) 1'b0;
  end

endmodule
