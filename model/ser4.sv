// ============================================================================
// ser4.sv   4:1 serialiser and driver enable onto the pad
// ============================================================================
// D is registered on the TCLK rise after its launch. Bit D[i] then drives
// the pad from that rise + LATENCY_PS + i ui_ps + CLOCK_PS, CLOCK_PS being
// the phase of the 1 GHz clock of the final 2:1 (0 for DQ, a quarter period
// for the strobe). OE does not pass through the serialiser: it reaches the
// driver legs ENABLE_PS after its own edge.
`timescale 1ps/1fs

module ser4 #(
    parameter real CLOCK_PS   = 0.0,
    parameter real LATENCY_PS = 2000.0,
    parameter real ENABLE_PS  = 1000.0
) (
    input  logic       TCLK,
    input  logic [3:0] D,
    input  logic       OE,
    output logic       DOUT,
    output logic       OE_PAD
);
  import duffel_params::*;

  logic [3:0] word;
  logic [3:0] word_last = 4'b0;

  initial begin
    DOUT   = 0;
    OE_PAD = 0;
  end

  // Runs of idle nibbles are not scheduled, to keep the event count down.
  always @(posedge TCLK) begin
    word = D;
    if (word !== 4'b0 || word_last !== 4'b0) begin
      DOUT <= #(LATENCY_PS + CLOCK_PS)             word[0];
      DOUT <= #(LATENCY_PS + CLOCK_PS + ui_ps)     word[1];
      DOUT <= #(LATENCY_PS + CLOCK_PS + 2 * ui_ps) word[2];
      DOUT <= #(LATENCY_PS + CLOCK_PS + 3 * ui_ps) word[3];
    end
    word_last = word;
  end

  always @(OE) OE_PAD <= #(ENABLE_PS) (OE === 1'b1);

endmodule
