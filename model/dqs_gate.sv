// ============================================================================
// dqs_gate.sv   DQS preamble gate
// ============================================================================
// GATE_OPEN rises strobe_open_delay_ps after a DQS rise that ends a low of
// at least strobe_low_min_ps while GATE_EN is high, and falls with GATE_EN.
`timescale 1ps/1fs

module dqs_gate (
    input  logic DQS,
    input  logic GATE_EN,
    output logic GATE_OPEN
);
  import duffel_params::*;

  real low_from_ps = -1.0e12;

  initial GATE_OPEN = 0;

  always @(negedge DQS) low_from_ps = $realtime;

  always @(posedge DQS)
    if (GATE_EN === 1'b1 && $realtime - low_from_ps >= strobe_low_min_ps) begin
      #(strobe_open_delay_ps);
      if (GATE_EN === 1'b1) GATE_OPEN = 1;
    end

  always @(GATE_EN)
    if (GATE_EN !== 1'b1) GATE_OPEN = 0;

endmodule
