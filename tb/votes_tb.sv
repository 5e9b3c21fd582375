// ============================================================================
// votes_tb.sv   model's received bits at a fixed code
// ============================================================================
// The codes are held from power-up, so the model's clocks never step. The
// DRAM sends PRBS-7 with no data delay, on the lane's bit grid, and RX_DATA
// and RX_EDGE are written at each RCLK rise, where rx_capture takes them.
`timescale 1ps/1fs

module votes_tb;
  import duffel_params::*;
  import duffel_stimulus::*;

  logic       TCLK = 0;
  logic       GATE_EN = 0;
  logic       TX_OE = 0, TX_DQS_OE = 0;
  logic [3:0] TX_DATA = 0, TX_DQS = 0;
  logic [5:0] CODE_DATA, CODE_EDGE;
  logic       RCLK, GATE_OPEN;
  logic [7:0] RX_DATA, RX_EDGE;

  int     code, words, first, settle_bits, count;
  string  out_path;
  integer out;
  real    from_ps;

  initial begin
    if (!$value$plusargs("code=%d", code)) $fatal(1, "votes_tb: no +code=N given");
    if (!$value$plusargs("words=%d", words)) words = 40;
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "votes_tb: no +out=PATH given");
    if (code < 0 || code > 63 || words < 1 || words > 1000)
      $fatal(1, "votes_tb: code or words out of range");
    CODE_DATA = 6'(code);
    CODE_EDGE = 6'(code + 16);
  end

  always #1000 TCLK = ~TCLK;

  slice_model model (.TCLK(TCLK), .CODE_DATA(CODE_DATA), .CODE_EDGE(CODE_EDGE), .GATE_EN(GATE_EN),
                     .TX_DATA(TX_DATA), .TX_DQS(TX_DQS), .TX_OE(TX_OE), .TX_DQS_OE(TX_DQS_OE),
                     .RCLK(RCLK), .RX_DATA(RX_DATA), .RX_EDGE(RX_EDGE), .GATE_OPEN(GATE_OPEN));

  initial begin
    wait (model.ready);
    model.set_data_delay(0.0);

    // burst long enough for the words, after the pulse response has settled
    settle_bits = model.pad.span_bits + 8;
    model.read_burst($realtime + 2000.0, settle_bits + 8 * (words + 2), PATTERN_PRBS7, 0, first);
    from_ps = model.bit_start_ps(first + settle_bits) + model.strobe.flight_ps;

    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "votes_tb: cannot write %s", out_path);
    $fdisplay(out, "# votes_tb: RX_DATA and RX_EDGE at each RCLK rise, bit 0 oldest");
    $fdisplay(out, "code %0d", code);
    $fdisplay(out, "edge_code %0d", CODE_EDGE);
    $fdisplay(out, "words %0d", words);

    if (from_ps > $realtime) #(from_ps - $realtime);
    for (count = 0; count < words; count++) begin
      @(posedge RCLK);
      $fdisplay(out, "word %.3f %0d %0d", $realtime, RX_DATA, RX_EDGE);
    end
    $fdisplay(out, "end");
    $fclose(out);
    $finish;
  end

endmodule
