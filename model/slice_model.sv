// ============================================================================
// slice_model.sv   real-number model of the DQ slice around the logic
// ============================================================================
// Data PI at CODE_DATA clocks the 0 degree (CK) and 180 degree (CKB)
// slicers, edge PI at CODE_EDGE the 90 and 270 degree ones. Within one RCLK
// word, with j = 0..3 the data CK periods from the word boundary:
//
//   RX_DATA[2j]   = 0 degree sample j      RX_EDGE[2j+1] = 90 degree sample j
//   RX_DATA[2j+1] = 180 degree sample j    RX_EDGE[2j]   = 270 degree sample j-1
//
// so RX_EDGE[k] lies between RX_DATA[k-1] and RX_DATA[k]. RX changes at
// the RCLK fall, in the middle of the period.
//
// DRV_CODE and ODT_CODE are not modelled: the pulse response already holds
// the driver and termination of the block runs.
`timescale 1ps/1fs

module slice_model (
    input  logic       TCLK,
    input  logic [5:0] CODE_DATA,
    input  logic [5:0] CODE_EDGE,
    input  logic       GATE_EN,
    input  logic [3:0] TX_DATA,
    input  logic [3:0] TX_DQS,
    input  logic       TX_OE,
    input  logic       TX_DQS_OE,
    output logic       RCLK,
    output logic [7:0] RX_DATA,
    output logic [7:0] RX_EDGE,
    output logic       GATE_OPEN
);
  import duffel_params::*;
  import duffel_stimulus::*;

  logic        ck_data, ckb_data, ck_edge, ckb_edge;
  logic [5:0]  code_data_applied, code_edge_applied;
  logic        q000, q090, q180, q270;
  logic [3:0]  w000, w090, w180, w270;
  logic [23:0] c000, c090, c180, c270;
  int          rx_code = -1;
  logic        load;
  logic [1:0]  div4_phase;
  logic        dq_tx, dq_tx_oe, dqs_tx, dqs_tx_oe, dram_dqs, dqs_rx;
  bit          ready = 0;

  // ----------------------------------------------------------------------------
  // Parameters and power-up state
  // ----------------------------------------------------------------------------
  integer seed;
  int     phase_arg;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if ($value$plusargs("div4_phase=%d", phase_arg)) div4_phase = phase_arg[1:0];
    else div4_phase = seed[1:0];
    load_params();
    wait (pad.ready);
    ready = 1;
  end

  // ----------------------------------------------------------------------------
  // Pad, clocks and slicers
  // ----------------------------------------------------------------------------
  channel_pad pad (.TX_DOUT(dq_tx), .TX_OE(dq_tx_oe));

  pi_clock data_pi (.CODE(CODE_DATA), .CK(ck_data), .CKB(ckb_data), .APPLIED(code_data_applied));
  pi_clock edge_pi (.CODE(CODE_EDGE), .CK(ck_edge), .CKB(ckb_edge), .APPLIED(code_edge_applied));

  sa_slicer #(.SEED(11)) slicer_000 (.CLK(ck_data),  .Q(q000));
  sa_slicer #(.SEED(23)) slicer_090 (.CLK(ck_edge),  .Q(q090));
  sa_slicer #(.SEED(37)) slicer_180 (.CLK(ckb_data), .Q(q180));
  sa_slicer #(.SEED(41)) slicer_270 (.CLK(ckb_edge), .Q(q270));

  // ----------------------------------------------------------------------------
  // Demux, divider and word order
  // ----------------------------------------------------------------------------
  div4 divider (.CK(ck_data), .PHASE(div4_phase), .RCLK(RCLK), .LD(load));

  demux4 demux_000 (.D(q000), .CK(ck_data),  .LD(load), .CODE(code_data_applied), .Q(w000), .CODE_Q(c000));
  demux4 demux_090 (.D(q090), .CK(ck_edge),  .LD(load), .CODE(code_edge_applied), .Q(w090), .CODE_Q(c090));
  demux4 demux_180 (.D(q180), .CK(ckb_data), .LD(load), .CODE(code_data_applied), .Q(w180), .CODE_Q(c180));
  demux4 demux_270 (.D(q270), .CK(ckb_edge), .LD(load), .CODE(code_edge_applied), .Q(w270), .CODE_Q(c270));

  initial begin
    RX_DATA = 8'b0;
    RX_EDGE = 8'b0;
  end

  // rx_code is the data code at which all 16 samples of the word were
  // taken, the edge ones at that code + 16, or -1 for a word taken across a
  // code change.
  logic [5:0] edge_code;

  always @(negedge RCLK) begin
    RX_DATA <= {w180[3], w000[3], w180[2], w000[2], w180[1], w000[1], w180[0], w000[0]};
    RX_EDGE <= {w090[3], w270[3], w090[2], w270[2], w090[1], w270[1], w090[0], w270[0]};
    edge_code = c000[5:0] + 6'd16;
    rx_code <= (c000 == {4{c000[5:0]}} && c180 == c000 && c090 == {4{edge_code}} && c270 == c090)
               ? int'(c000[5:0]) : -1;
  end

  // ----------------------------------------------------------------------------
  // Write path and strobe
  // ----------------------------------------------------------------------------
  ser4 #(.CLOCK_PS(0.0))   dq_serialiser  (.TCLK(TCLK), .D(TX_DATA), .OE(TX_OE),
                                           .DOUT(dq_tx), .OE_PAD(dq_tx_oe));
  ser4 #(.CLOCK_PS(250.0)) dqs_serialiser (.TCLK(TCLK), .D(TX_DQS), .OE(TX_DQS_OE),
                                           .DOUT(dqs_tx), .OE_PAD(dqs_tx_oe));

  dram_strobe strobe (.DQS(dram_dqs));

  // The slice's own write strobe reaches the gate as well.
  assign dqs_rx = (dqs_tx_oe === 1'b1) ? dqs_tx : dram_dqs;

  dqs_gate gate (.DQS(dqs_rx), .GATE_EN(GATE_EN), .GATE_OPEN(GATE_OPEN));

  // ----------------------------------------------------------------------------
  // Bench controls
  // ----------------------------------------------------------------------------
  real dram_idle_ps  = 0.0;
  int  dram_next_bit = -1000000000;

  // Only while DQ is idle, so that no bit in flight moves.
  task automatic set_data_delay(input real delay_ps);
    pad.set_data_delay(delay_ps);
  endtask

  task automatic clear_bursts();
    pad.clear_bursts();
    dram_next_bit = -1000000000;
  endtask

  task automatic set_noise(input real rms_mv);
    pad.noise_rms_mv = rms_mv;
  endtask

  // The preamble starts at the first bit boundary at or after START_PS. DQS
  // toggles over BITS bits from the returned bit index; the pattern starts
  // LATE_BITS into them, DQ staying high before. A burst asked for before
  // the previous one is over follows it back to back, its preamble in the
  // previous postamble.
  task automatic read_burst(input real start_ps, input int bits, input int pattern,
                            input int late_bits, output int first);
    first = $rtoi($ceil((start_ps - pad.data_delay_ps) / ui_ps)) + 2;
    if (first < dram_next_bit + 2) begin
      first = dram_next_bit + 2;
      strobe.following_first = first;
    end
    dram_next_bit = first + bits;
    dram_idle_ps = bit_start_ps(first + bits + 2) + strobe.flight_ps;
    pad.add_burst(first + late_bits, first + bits, pattern);
    fork
      strobe.burst(pad.data_delay_ps, first, bits);
    join_none
  endtask

  function automatic real bit_start_ps(input int k);
    return pad.data_delay_ps + k * ui_ps;
  endfunction

  // ----------------------------------------------------------------------------
  // Ideal code
  // ----------------------------------------------------------------------------
  // The data code whose sampling instant, pi_phase_ps + slicer_delay_ps, lies
  // nearest the eye centre modulo one UI, reported modulo 32.
  function automatic real wrap_ui(input real x);
    return x - ui_ps * $floor(x / ui_ps + 0.5);
  endfunction

  function automatic int ideal_code(input real delay_ps);
    real centre, distance, best;
    int  code, found;
    centre = pad.eye_centre_ps + delay_ps;
    best = 1.0e9;
    found = 0;
    for (code = 0; code < 64; code++) begin
      distance = wrap_ui(pi_phase_ps[code] + slicer_delay_ps - centre);
      if (distance < 0) distance = -distance;
      if (distance < best) begin
        best = distance;
        found = code;
      end
    end
    return found % 32;
  endfunction

  // ----------------------------------------------------------------------------
  // Eye dump
  // ----------------------------------------------------------------------------
  // v(dq_in) - v(vref) without noise every STEP_PS, and the nominal sampling
  // instants of the data slicers (clock edge + slicer_delay_ps, no jitter).
  integer instants_file = 0;

  task automatic dump_wave(input string path, input real from_ps, input real to_ps,
                           input real step_ps);
    integer file;
    real    t;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model: cannot write %s", path);
    $fdisplay(file, "# time_ps v_mv: v(dq_in) - v(vref) of the model, no noise");
    for (t = from_ps; t <= to_ps + 1.0e-6; t += step_ps)
      $fdisplay(file, "%.3f %.6f", t, pad.dram_mv(t));
    $fclose(file);
  endtask

  task automatic record_instants(input string path);
    instants_file = $fopen(path, "w");
    if (instants_file == 0) $fatal(1, "model: cannot write %s", path);
    $fdisplay(instants_file, "# time_ps slicer code: data sampling instants, no jitter");
  endtask

  task automatic stop_instants();
    if (instants_file != 0) $fclose(instants_file);
    instants_file = 0;
  endtask

  always begin
    wait (instants_file != 0);
    @(posedge ck_data or posedge ckb_data);
    if (instants_file != 0)
      $fdisplay(instants_file, "%.3f %0d %0d", $realtime + slicer_delay_ps,
                ck_data ? 0 : 180, code_data_applied);
  end

endmodule
