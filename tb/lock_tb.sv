// ============================================================================
// lock_tb.sv   training runs over many start phases for lock time
// ============================================================================
// Start i delays the DRAM's data by i/N of one turn (1 ns) and starts from
// code (29 i + 7) mod 64, written while the sequencer is IDLE. Each start
// resets the logic, requests training, and lets the DRAM send its preamble
// and PRBS-7. From the gate opening the applied code is logged every word
// (word 0 at the opening, word n after the n-th WCLK rise), with the end
// state, to the file named by +out.
`timescale 1ps/1fs

module lock_tb;
  import duffel_params::*;
  import duffel_stimulus::*;

  localparam real WORD_PS = 16000.0;

  localparam logic [3:0]  CTRL      = 4'h0;
  localparam logic [3:0]  START     = 4'h3;
  localparam logic [3:0]  STATUS    = 4'h8;
  localparam logic [3:0]  LOCK_TIME = 4'hB;
  localparam logic [15:0] TRAIN     = 16'h0001;
  localparam logic [15:0] READ_EN   = 16'h0002;
  localparam int          FAILED    = 6;

  // ----------------------------------------------------------------------------
  // Clocks, device and model
  // ----------------------------------------------------------------------------
  logic        WCLK = 0, TCLK = 0, RST_N = 0;
  logic        REG_WE = 0;
  logic [3:0]  REG_ADDR = STATUS;
  logic [15:0] REG_WDATA = 0;
  logic [15:0] REG_RDATA;
  logic        RCLK, GATE_OPEN, GATE_EN, TX_OE, TX_DQS_OE;
  logic [7:0]  RX_DATA, RX_EDGE;
  logic [5:0]  CODE_DATA, CODE_EDGE;
  logic [3:0]  TX_DATA, TX_DQS, TX_DQS_B;
  logic [6:0]  DRV_CODE;
  logic [4:0]  ODT_CODE;

  initial begin
    int phase;
    phase = 0;
    forever begin
      TCLK = 1;
      if (phase == 0) WCLK = 1;
      if (phase == 4) WCLK = 0;
      #1000 TCLK = 0;
      #1000 phase = (phase + 1) % 8;
    end
  end

  slice_model model (.TCLK(TCLK), .CODE_DATA(CODE_DATA), .CODE_EDGE(CODE_EDGE), .GATE_EN(GATE_EN),
                     .TX_DATA(TX_DATA), .TX_DQS(TX_DQS), .TX_OE(TX_OE), .TX_DQS_OE(TX_DQS_OE),
                     .RCLK(RCLK), .RX_DATA(RX_DATA), .RX_EDGE(RX_EDGE), .GATE_OPEN(GATE_OPEN));

  duffel_logic dut (.*);

  task automatic words(input int count);
    repeat (count) @(negedge WCLK);
  endtask

  task automatic reg_write(input logic [3:0] address, input logic [15:0] data);
    @(negedge WCLK);
    REG_WE    = 1;
    REG_ADDR  = address;
    REG_WDATA = data;
    @(negedge WCLK);
    REG_WE   = 0;
    REG_ADDR = STATUS;
  endtask

  task automatic read(input logic [3:0] address, output logic [15:0] data);
    REG_ADDR = address;
    #1 data = REG_RDATA;
    REG_ADDR = STATUS;
  endtask

  // ----------------------------------------------------------------------------
  // One start
  // ----------------------------------------------------------------------------
  int     starts, run_words, dump_start, forced_code;
  real    forced_delay_ps;
  string  out_path, dump_prefix;
  integer out;

  task automatic run_start(input int index, input real delay_ps, input int start_code);
    logic [15:0] status, lock_register;
    int    codes [0:511];
    int    recorded, count, first, opened;
    real   window_ps;
    string line;

    // reset with DQ idle
    RST_N = 0;
    for (count = 0; count < 400 && $realtime < model.dram_idle_ps + WORD_PS; count++) words(1);
    model.clear_bursts();
    model.set_data_delay(delay_ps);
    words(2);
    RST_N = 1;
    words(3);

    // start code, training request, read burst
    reg_write(START, 16'(start_code));
    words(4);
    reg_write(CTRL, TRAIN | READ_EN);
    for (count = 0; count < 8 && !GATE_EN; count++) words(1);
    words(1);
    model.read_burst($realtime + WORD_PS, (run_words + 4) * 32, PATTERN_PRBS7, 0, first);

    // codes from the gate opening
    opened = 0;
    for (count = 0; count < 64 && !opened; count++) begin
      @(posedge GATE_OPEN or negedge WCLK);
      opened = GATE_OPEN;
    end
    recorded = 0;
    if (opened) begin
      codes[0] = CODE_DATA;
      recorded = 1;
      while (recorded <= run_words) begin
        @(posedge WCLK);
        @(negedge WCLK);
        codes[recorded] = CODE_DATA;
        recorded++;
        if (index == dump_start && recorded == run_words - 10) begin
          model.record_instants({dump_prefix, "_instants.txt"});
          window_ps = $realtime;
        end
        if (dut.state == FAILED && index != dump_start) break;
      end
    end
    if (index == dump_start) begin
      model.stop_instants();
      if (opened) model.dump_wave({dump_prefix, "_wave.txt"}, window_ps, $realtime, 10.0);
    end

    // end state
    read(STATUS, status);
    read(LOCK_TIME, lock_register);
    line = $sformatf("start %0d phase_ps %.3f start_code %0d ideal_code %0d opened %0d state %0d locked %0d cause %0d lock_register %0d words %0d codes",
                     index, delay_ps, start_code, model.ideal_code(delay_ps), opened, status[2:0],
                     status[3], status[6:5], lock_register[7:0], recorded);
    for (count = 0; count < recorded; count++) line = {line, $sformatf(" %0d", codes[count])};
    $fdisplay(out, "%s", line);
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------
  initial begin
    int index, code;
    real delay_ps;

    if (!$value$plusargs("starts=%d", starts)) starts = 200;
    if (!$value$plusargs("run_words=%d", run_words)) run_words = 80;
    if (!$value$plusargs("dump_start=%d", dump_start)) dump_start = -1;
    if (!$value$plusargs("dump_prefix=%s", dump_prefix)) dump_prefix = "lock_dump";
    if (!$value$plusargs("start_code=%d", forced_code)) forced_code = -1;
    if (!$value$plusargs("data_delay_ps=%f", forced_delay_ps)) forced_delay_ps = -1.0;
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "lock_tb: no +out=PATH given");
    if (starts < 1 || run_words < 20 || run_words > 500) $fatal(1, "lock_tb: starts or run_words out of range");

    wait (model.ready);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "lock_tb: cannot write %s", out_path);
    $fdisplay(out, "# lock_tb: codes from the gate opening, word 0 at the opening");
    $fdisplay(out, "params %s", params_path);
    $fdisplay(out, "starts %0d", starts);
    $fdisplay(out, "run_words %0d", run_words);
    $fdisplay(out, "eye_centre_ps %.3f", model.pad.eye_centre_ps);
    $fdisplay(out, "eye_height_mv %.3f", model.pad.eye_height_mv);
    $fdisplay(out, "eye_width_ui %.4f", model.pad.eye_width_ui);

    for (index = 0; index < starts; index++) begin
      delay_ps = (forced_delay_ps >= 0) ? forced_delay_ps : index * 2 * ui_ps / starts;
      code     = (forced_code >= 0) ? forced_code : (29 * index + 7) % 64;
      run_start(index, delay_ps, code);
    end

    $fdisplay(out, "end");
    $fclose(out);
    $display("lock_tb: %0d starts written to %s", starts, out_path);
    $finish;
  end

endmodule
