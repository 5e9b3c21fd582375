// ============================================================================
// logic_tb.sv   self-checking logic bench around the slice model
// ============================================================================
`timescale 1ps/1fs

module logic_tb;
  import duffel_params::*;
  import duffel_stimulus::*;

  localparam real WORD_PS = 16000.0;

  // registers
  localparam logic [3:0] CTRL      = 4'h0;
  localparam logic [3:0] WRITE     = 4'h1;
  localparam logic [3:0] START     = 4'h3;
  localparam logic [3:0] GATE      = 4'h7;
  localparam logic [3:0] STATUS    = 4'h8;
  localparam logic [3:0] CODE      = 4'h9;
  localparam logic [3:0] LOCK_TIME = 4'hB;

  localparam logic [15:0] TRAIN       = 16'h0001;
  localparam logic [15:0] READ_EN     = 16'h0002;
  localparam logic [15:0] WRITE_START = 16'h0004;
  localparam logic [15:0] STOP        = 16'h0008;

  // sequencer states and FAIL causes
  localparam int IDLE = 0, ARM = 1, SEARCH = 2, CHECK = 3, TRACK = 4, HOLD = 5, FAILED = 6;
  localparam int CAUSE_GATE = 1, CAUSE_NO_VOTES = 2, CAUSE_LOCK = 3;

  // ----------------------------------------------------------------------------
  // Clocks, reset and register port
  // ----------------------------------------------------------------------------
  // TCLK and WCLK rise together. A pause inserted with both low shifts them
  // against the 1 GHz reference, and so RCLK against WCLK.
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
  real         clock_pause_ps = 0.0;

  initial begin
    int phase;
    phase = 0;
    forever begin
      TCLK = 1;
      if (phase == 0) WCLK = 1;
      if (phase == 4) WCLK = 0;
      #1000 TCLK = 0;
      #1000 phase = (phase + 1) % 8;
      if (phase == 0 && clock_pause_ps > 0) begin
        #(clock_pause_ps);
        clock_pause_ps = 0.0;
      end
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

  // The read port is combinational, so a read sets the address and waits a
  // picosecond between the bench's own register writes.
  task automatic read(input logic [3:0] address, output logic [15:0] data);
    REG_ADDR = address;
    #1 data = REG_RDATA;
    REG_ADDR = STATUS;
  endtask

  function automatic int state();
    return int'(dut.state);
  endfunction

  // ----------------------------------------------------------------------------
  // Case bookkeeping
  // ----------------------------------------------------------------------------
  int    cases = 0, failures = 0, misses = 0;
  string case_name, notes;

  task automatic begin_case(input string name);
    case_name = name;
    misses = 0;
    notes = "";
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      misses++;
      if (misses <= 3) notes = {notes, (notes.len() > 0) ? "; " : "", what};
    end
  endtask

  task automatic end_case(input string outcome);
    cases++;
    if (misses > 0) begin
      failures++;
      $display("FAIL %s: %s (%0d failed checks: %s)", case_name, outcome, misses, notes);
    end else begin
      $display("PASS %s: %s", case_name, outcome);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Epoch monitor
  // ----------------------------------------------------------------------------
  // Every RCLK beat that the logic captures is kept with the code at which
  // the model took its 16 samples. A word that a search step counts is found
  // among the recent beats by its data, and it must carry the step's own
  // epoch tag and have all four beats taken at the code now applied. With
  // PRBS-7 a 32-bit word occurs once in the 256 bits kept.
  localparam int HISTORY = 32;

  logic [7:0] beat_data [0:HISTORY-1];
  int         beat_code [0:HISTORY-1];
  int         beat_count = 0;
  int         counted_words = 0, stale_words = 0, stale_tags = 0, unmatched_words = 0;

  always @(posedge RCLK) begin
    beat_data[beat_count % HISTORY] = RX_DATA;
    beat_code[beat_count % HISTORY] = model.rx_code;
    beat_count++;
  end

  always @(negedge WCLK)
    if (RST_N && dut.u_sar_search.counted) begin
      int found, stale, first;
      counted_words++;
      if (dut.word_tag != dut.epoch_gray) stale_tags++;
      found = 0;
      stale = 0;
      for (int back = 4; back <= HISTORY && back <= beat_count; back++) begin
        first = beat_count - back;
        if ({beat_data[(first + 3) % HISTORY], beat_data[(first + 2) % HISTORY],
             beat_data[(first + 1) % HISTORY], beat_data[first % HISTORY]} == dut.word_data) begin
          found++;
          for (int beat = 0; beat < 4; beat++)
            if (beat_code[(first + beat) % HISTORY] != int'(CODE_DATA)) stale = 1;
        end
      end
      if (found == 0) unmatched_words++;
      if (stale) stale_words++;
    end

  // ----------------------------------------------------------------------------
  // Sequencer history
  // ----------------------------------------------------------------------------
  int  searches = 0, openings = 0, last_state = IDLE;
  real gate_fall_ps = 0.0;

  bit trace = 0;

  always @(posedge GATE_OPEN) openings++;
  always @(negedge GATE_EN) gate_fall_ps = $realtime;

  always @(negedge WCLK) begin
    if (state() == SEARCH && last_state != SEARCH) searches++;
    if (trace && state() != last_state)
      $display("  %0.1f ns: state %0d -> %0d, code %0d, GATE_EN %b, GATE_OPEN %b",
               $realtime / 1000.0, last_state, state(), CODE_DATA, GATE_EN, GATE_OPEN);
    last_state = state();
  end

  always @(GATE_OPEN)
    if (trace) $display("  %0.1f ns: GATE_OPEN %b (GATE_EN %b, state %0d)", $realtime / 1000.0,
                        GATE_OPEN, GATE_EN, state());

  // ----------------------------------------------------------------------------
  // Steps
  // ----------------------------------------------------------------------------
  function automatic int code_distance(input int code, input int ideal);
    int difference;
    difference = (code - ideal) % 32;
    if (difference < 0) difference += 32;
    return (difference > 16) ? 32 - difference : difference;
  endfunction

  task automatic reset_logic(input int hold_words);
    RST_N = 0;
    REG_WE = 0;
    REG_ADDR = STATUS;
    words(hold_words);
    RST_N = 1;
    words(3);
  endtask

  task automatic set_start(input int start_code);
    reg_write(START, 16'(start_code));
    words(5);
  endtask

  task automatic request_training();
    int count;
    reg_write(CTRL, TRAIN | READ_EN);
    for (count = 0; count < 8 && !GATE_EN; count++) words(1);
  endtask

  // Preamble a word after the call, then BITS bits of the pattern.
  task automatic dram_read(input int bits, input int pattern, input int late_bits);
    int first;
    model.read_burst($realtime + WORD_PS, bits, pattern, late_bits, first);
  endtask

  // Words until lock is declared, FAIL, or the limit.
  task automatic await_outcome(input int limit);
    for (int count = 0; count < limit; count++) begin
      if (dut.locked || state() == FAILED) break;
      words(1);
    end
  endtask

  // The code within 2 of the ideal code over SPAN further words.
  task automatic hold_near(input int ideal, input int span, output int worst);
    worst = 0;
    repeat (span) begin
      words(1);
      if (code_distance(CODE_DATA, ideal) > worst) worst = code_distance(CODE_DATA, ideal);
    end
  endtask

  // The previous burst must be over, since the data delay moves every bit.
  task automatic await_dram_idle();
    for (int count = 0; count < 400 && $realtime < model.dram_idle_ps + WORD_PS; count++) words(1);
  endtask

  task automatic train(input real delay_ps, input int start_code, input int pattern,
                       input int burst_words, input int late_bits);
    await_dram_idle();
    model.set_data_delay(delay_ps);
    set_start(start_code);
    request_training();
    words(1);
    dram_read(burst_words * 32, pattern, late_bits);
  endtask

  task automatic check_lock(input int ideal, input string where, output string outcome);
    logic [15:0] status, lock_time;
    int worst;
    read(STATUS, status);
    read(LOCK_TIME, lock_time);
    check(status[3] && status[2:0] == TRACK, $sformatf("%s: not locked (state %0d, cause %0d)",
          where, status[2:0], status[6:5]));
    hold_near(ideal, 16, worst);
    check(worst <= 2, $sformatf("%s: code %0d off ideal %0d by up to %0d", where, CODE_DATA, ideal, worst));
    outcome = $sformatf("code %0d, ideal %0d, lock %0d words", CODE_DATA, ideal, lock_time[7:0]);
  endtask

  // ----------------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------------
  task automatic case_start_phases();
    string outcome, summary;
    int ideal, start_code, index;
    real delay_ps;
    begin_case("start_phases");
    summary = "";
    for (index = 0; index < 8; index++) begin
      delay_ps   = 125.0 * index + 17.0;
      start_code = (index * 29 + 3) % 64;
      ideal      = model.ideal_code(delay_ps);
      reset_logic(2);
      train(delay_ps, start_code, PATTERN_PRBS7, 90, 0);
      await_outcome(80);
      check_lock(ideal, $sformatf("delay %.0f ps start %0d", delay_ps, start_code), outcome);
      summary = {summary, (index > 0) ? ", " : "", $sformatf("%.0f ps: %0d/%0d", delay_ps, CODE_DATA, ideal)};
      words(8);
    end
    end_case({"code/ideal ", summary});
  endtask

  task automatic case_fail(input string name, input int pattern, input real noise_mv,
                           input int expected_cause);
    logic [15:0] status;
    begin_case(name);
    reset_logic(2);
    model.set_noise(noise_mv);
    train(190.0, 12, pattern, 90, 0);
    await_outcome(80);
    read(STATUS, status);
    check(status[2:0] == FAILED && status[4], $sformatf("state %0d, not FAIL", status[2:0]));
    check(!status[3], "lock declared");
    if (expected_cause > 0)
      check(status[6:5] == expected_cause, $sformatf("cause %0d, expected %0d", status[6:5], expected_cause));
    else
      check(status[6:5] != 0, "no cause");
    end_case($sformatf("state %0d, cause %0d, time-out flag %0d", status[2:0], status[6:5], status[7]));
    model.set_noise(0.0);
    words(8);
  endtask

  task automatic case_no_strobe();
    logic [15:0] status;
    int searches_before;
    begin_case("no_strobe");
    reset_logic(2);
    searches_before = searches;
    reg_write(GATE, 16'd40);
    await_dram_idle();
    model.set_data_delay(60.0);
    set_start(7);
    request_training();
    words(48);
    read(STATUS, status);
    check(status[2:0] == FAILED && status[6:5] == CAUSE_GATE && status[7],
          $sformatf("state %0d, cause %0d, time-out %0d", status[2:0], status[6:5], status[7]));
    check(searches == searches_before, "searched without a strobe");
    end_case($sformatf("gate time-out after 40 armed words: state %0d, cause %0d", status[2:0], status[6:5]));
  endtask

  task automatic case_data_late();
    logic [15:0] status;
    int ideal, worst;
    real delay_ps;
    begin_case("data_late_128ns");
    reset_logic(2);
    delay_ps = 333.0;
    ideal = model.ideal_code(delay_ps);
    train(delay_ps, 40, PATTERN_PRBS7, 110, 256);
    await_outcome(100);
    read(STATUS, status);
    if (status[3]) begin
      hold_near(ideal, 16, worst);
      check(worst <= 2, $sformatf("locked off: code %0d, ideal %0d", CODE_DATA, ideal));
      end_case($sformatf("locked at %0d, ideal %0d", CODE_DATA, ideal));
    end else begin
      check(status[2:0] == FAILED, $sformatf("neither locked nor FAIL: state %0d", status[2:0]));
      end_case($sformatf("FAIL, cause %0d", status[6:5]));
    end
    words(30);
  endtask

  // Target between codes 15/16 or 31/32, RCLK-to-WCLK phase over 16 ns.
  task automatic case_rclk_sweep(input int start_code, input int boundary);
    string outcome;
    int shift, ideal, locks, counted_before, stale_before, tags_before, unmatched_before;
    int fastest, slowest;
    logic [15:0] lock_time;
    real delay_ps, centre_ps;
    begin_case($sformatf("rclk_sweep_start%0d_target%0d_%0d", start_code, boundary, boundary + 1));
    centre_ps = pi_phase_ps[boundary] + (pi_phase_ps[boundary + 1] - pi_phase_ps[boundary]) / 2
              + slicer_delay_ps;
    delay_ps = centre_ps - model.pad.eye_centre_ps;
    delay_ps = delay_ps - 2 * ui_ps * $floor(delay_ps / (2 * ui_ps));
    ideal = model.ideal_code(delay_ps);
    counted_before = counted_words;
    stale_before = stale_words;
    tags_before = stale_tags;
    unmatched_before = unmatched_words;
    locks = 0;
    fastest = 255;
    slowest = 0;
    for (shift = 0; shift < 16; shift++) begin
      RST_N = 0;
      words(1);
      clock_pause_ps = 1000.0;
      words(2);
      reset_logic(1);
      train(delay_ps, start_code, PATTERN_PRBS7, 80, 0);
      await_outcome(70);
      if (dut.locked && code_distance(CODE_DATA, ideal) <= 2) locks++;
      read(LOCK_TIME, lock_time);
      if (dut.locked && lock_time[7:0] < fastest) fastest = lock_time[7:0];
      if (dut.locked && lock_time[7:0] > slowest) slowest = lock_time[7:0];
      check(dut.locked && code_distance(CODE_DATA, ideal) <= 2,
            $sformatf("shift %0d ns: code %0d, ideal %0d, state %0d", shift + 1, CODE_DATA, ideal, state()));
      words(6);
    end
    check(counted_words > counted_before, "no counted word seen");
    check(stale_words == stale_before, $sformatf("%0d counted words taken across a code change",
                                                 stale_words - stale_before));
    check(stale_tags == tags_before, $sformatf("%0d counted words with a stale tag", stale_tags - tags_before));
    check(unmatched_words == unmatched_before, $sformatf("%0d counted words not found among the beats",
                                                         unmatched_words - unmatched_before));
    end_case($sformatf("%0d of 16 phases locked within 2 of ideal %0d in %0d to %0d words; %0d counted words, %0d off epoch",
                       locks, ideal, fastest, slowest, counted_words - counted_before,
                       stale_words - stale_before + stale_tags - tags_before));
  endtask

  // C2: the read after a write and a gap resumes TRACK at the held code.
  task automatic case_hold_resume();
    string outcome;
    int ideal, held, searches_before, resumed, count;
    real delay_ps;
    begin_case("hold_write_gap_read");
    reset_logic(2);
    delay_ps = 412.0;
    ideal = model.ideal_code(delay_ps);
    train(delay_ps, 50, PATTERN_PRBS7, 70, 0);
    await_outcome(70);
    check_lock(ideal, "training", outcome);
    words(60);
    searches_before = searches;

    reg_write(WRITE, 16'h0408);
    reg_write(CTRL, READ_EN | WRITE_START);
    words(1);
    check(state() == HOLD, $sformatf("state %0d after the write started, expected HOLD", state()));
    held = CODE_DATA;
    for (count = 0; count < 24; count++) begin
      words(1);
      check(state() == HOLD, $sformatf("state %0d during write and gap", state()));
      check(CODE_DATA == held, "code moved in HOLD");
    end

    dram_read(32 * 40, PATTERN_PRBS15, 0);
    resumed = 0;
    for (count = 0; count < 6 && state() != TRACK; count++) words(1);
    resumed = (state() == TRACK);
    check(resumed, "TRACK did not resume at the read");
    check(CODE_DATA == held, $sformatf("resumed at %0d, held %0d", CODE_DATA, held));
    check(searches == searches_before, "a new search ran");
    resumed = CODE_DATA;
    hold_near(ideal, 16, count);
    check(count <= 2, $sformatf("code off ideal %0d by up to %0d on the read", ideal, count));
    end_case($sformatf("held %0d, resumed %0d at the read, ideal %0d", held, resumed, ideal));
    words(24);
  endtask

  // E2: the slice's own write strobe must not open the gate.
  task automatic case_write_then_read();
    string outcome;
    int ideal, count, opened;
    real delay_ps;
    begin_case("train_write_read");
    reset_logic(2);
    delay_ps = 610.0;
    ideal = model.ideal_code(delay_ps);
    await_dram_idle();
    model.set_data_delay(delay_ps);
    set_start(33);
    request_training();
    reg_write(WRITE, 16'h0410);
    reg_write(CTRL, READ_EN | WRITE_START);
    opened = 0;
    for (count = 0; count < 26; count++) begin
      words(1);
      if (GATE_OPEN) opened++;
      check(state() == ARM, $sformatf("state %0d during the write, expected ARM", state()));
    end
    check(opened == 0, $sformatf("gate open for %0d words during the write", opened));
    check(!GATE_EN || !dut.write_busy, "GATE_EN high during the write");
    for (count = 0; count < 8 && !GATE_EN; count++) words(1);
    dram_read(32 * 90, PATTERN_PRBS7, 0);
    await_outcome(80);
    check_lock(ideal, "read after write", outcome);
    end_case({"no opening on the own strobe; ", outcome});
    words(30);
  endtask

  // E3: write started with the gate open, then a read; training during a read.
  task automatic case_write_in_track();
    string outcome;
    int ideal, held, count, early;
    real delay_ps;
    begin_case("read_write_read");
    reset_logic(2);
    delay_ps = 95.0;
    ideal = model.ideal_code(delay_ps);
    train(delay_ps, 20, PATTERN_PRBS7, 64, 0);
    await_outcome(64);
    check_lock(ideal, "training", outcome);
    await_dram_idle();
    check(GATE_EN && GATE_OPEN && state() == TRACK, "gate not open in TRACK before the write");

    reg_write(WRITE, 16'h0206);
    reg_write(CTRL, READ_EN | WRITE_START);
    held = CODE_DATA;
    early = 0;
    for (count = 0; count < 16; count++) begin
      words(1);
      if (state() == TRACK) early++;
    end
    check(early == 0, $sformatf("TRACK during the write for %0d words", early));
    for (count = 0; count < 8 && !GATE_EN; count++) words(1);
    words(2);
    check(state() == HOLD, $sformatf("state %0d before the read preamble", state()));
    dram_read(32 * 40, PATTERN_PRBS7, 0);
    for (count = 0; count < 6 && state() != TRACK; count++) words(1);
    check(state() == TRACK, "TRACK did not resume at the read preamble");
    check(code_distance(CODE_DATA, held) == 0, $sformatf("resumed at %0d, held %0d", CODE_DATA, held));
    held = CODE_DATA;
    hold_near(ideal, 16, count);
    check(count <= 2, $sformatf("code off ideal %0d by up to %0d on the read", ideal, count));
    end_case($sformatf("HOLD through the write, TRACK resumed at %0d, ideal %0d", held, ideal));
    words(24);
  endtask

  // The host ends its read window in the burst's last word at the slice.
  // GATE_EN falls at the second WCLK edge after the register write, two and
  // a half words after the call, so the postamble finds the gate low.
  task automatic end_read(input real data_end_ps);
    for (int count = 0; count < 400 && $realtime + 3.5 * WORD_PS <= data_end_ps; count++) words(1);
    reg_write(CTRL, 16'h0000);
  endtask

  // The request comes inside a long read with READ_EN still set. With
  // BACK_TO_BACK the next read follows at once, its preamble in the
  // postamble. Otherwise the host clears READ_EN as the running burst ends,
  // and after a gap it sets READ_EN again and the DRAM sends the next read.
  task automatic case_train_during_read(input string name, input bit back_to_back);
    string outcome, gap;
    logic [15:0] status;
    int ideal, count, searched, searches_before, openings_before;
    real delay_ps, data_end_ps, request_ps;
    begin_case(name);
    reset_logic(2);
    delay_ps = 740.0;
    ideal = model.ideal_code(delay_ps);
    train(delay_ps, 9, PATTERN_PRBS7, 100, 0);
    await_outcome(64);
    check_lock(ideal, "first training", outcome);
    words(4);

    reg_write(START, 16'd45);
    reg_write(CTRL, TRAIN | READ_EN);
    gap = "";
    if (back_to_back) begin
      dram_read(32 * 90, PATTERN_PRBS7, 0);
    end else begin
      searches_before = searches;
      openings_before = openings;
      data_end_ps = model.dram_idle_ps - 2 * ui_ps;
      request_ps = $realtime;
      end_read(data_end_ps);
      await_dram_idle();
      words(20);
      check(gate_fall_ps > request_ps, "GATE_EN did not rise for the running burst");
      check(gate_fall_ps <= data_end_ps, $sformatf("GATE_EN fell %.1f ns after the burst's data",
                                                   (gate_fall_ps - data_end_ps) / 1000.0));
      check(openings == openings_before, $sformatf("%0d gate openings before the next read",
                                                   openings - openings_before));
      check(searches == searches_before && state() == ARM,
            $sformatf("state %0d after %0d searches in the gap", state(), searches - searches_before));
      gap = $sformatf("GATE_EN low %.1f ns before the postamble, ", (data_end_ps - gate_fall_ps) / 1000.0);
      reg_write(CTRL, READ_EN);
      for (count = 0; count < 8 && !GATE_EN; count++) words(1);
      dram_read(32 * 90, PATTERN_PRBS7, 0);
    end
    searched = 0;
    for (count = 0; count < 200 && !dut.locked && state() != FAILED; count++) begin
      words(1);
      if (state() == SEARCH && GATE_OPEN && $realtime < model.dram_idle_ps - 32 * 90 * ui_ps)
        searched++;
    end
    read(STATUS, status);
    check(searched == 0, $sformatf("searched for %0d words before the next read's data", searched));
    if (status[3]) check_lock(ideal, "training during the read", outcome);
    else begin
      check(0, $sformatf("no lock: state %0d, cause %0d", status[2:0], status[6:5]));
      outcome = $sformatf("state %0d, cause %0d", status[2:0], status[6:5]);
    end
    end_case({gap, outcome});
    words(30);
  endtask

  // C5: forced nonzero ties keep every bit. Data 0101... with every edge
  // sample low gives four early and four late votes in each beat.
  task automatic case_forced_tie();
    logic [15:0] code_register, status;
    int count;
    begin_case("forced_tie");
    reset_logic(2);
    train(250.0, 38, PATTERN_PRBS7, 90, 0);
    for (count = 0; count < 20 && state() != SEARCH; count++) words(1);
    check(state() == SEARCH, "no search started");
    force model.RX_DATA = 8'h55;
    force model.RX_EDGE = 8'h00;
    for (count = 0; count < 60 && state() == SEARCH; count++) words(1);
    release model.RX_DATA;
    release model.RX_EDGE;
    read(CODE, code_register);
    read(STATUS, status);
    check(code_register[13:8] == 6'd63, $sformatf("result %0d, expected 63 (all bits kept)", code_register[13:8]));
    check(status[6:5] != CAUSE_NO_VOTES, "a tie counted as a word with no votes");
    end_case($sformatf("result %0d, state %0d", code_register[13:8], status[2:0]));
    words(70);
  endtask

  // The data phase drifts later by 0.5 ps a word, so TRACK carries the code
  // through 63 to 0.
  task automatic case_code_wrap();
    string outcome;
    int ideal, count, wraps, worst, previous;
    real delay_ps, centre_ps;
    begin_case("track_wrap_63_0");
    reset_logic(2);
    centre_ps = pi_phase_ps[62] + slicer_delay_ps;
    delay_ps = centre_ps - model.pad.eye_centre_ps;
    delay_ps = delay_ps - 2 * ui_ps * $floor(delay_ps / (2 * ui_ps));
    ideal = model.ideal_code(delay_ps);
    train(delay_ps, 60, PATTERN_PRBS7, 330, 0);
    await_outcome(64);
    check_lock(ideal, "lock near 62", outcome);
    wraps = 0;
    worst = 0;
    previous = CODE_DATA;
    for (count = 0; count < 240; count++) begin
      delay_ps += 0.5;
      model.set_data_delay(delay_ps);
      words(1);
      if (previous == 63 && CODE_DATA == 0) wraps++;
      previous = CODE_DATA;
      if (count > 32 && code_distance(CODE_DATA, model.ideal_code(delay_ps)) > worst)
        worst = code_distance(CODE_DATA, model.ideal_code(delay_ps));
    end
    check(wraps > 0, "the code never stepped from 63 to 0");
    check(worst <= 2, $sformatf("tracking lagged the ideal code by %0d", worst));
    check(state() == TRACK, $sformatf("state %0d after the drift", state()));
    end_case($sformatf("%0d wraps, code %0d, worst lag %0d codes", wraps, CODE_DATA, worst));
    words(40);
  endtask

  // Each output is tested on its own: Icarus reported a long concatenation
  // of them as unknown while every part was known.
  function automatic bit outputs_unknown();
    return $isunknown(CODE_DATA) || $isunknown(CODE_EDGE) || $isunknown(GATE_EN)
        || $isunknown(TX_DATA) || $isunknown(TX_DQS) || $isunknown(TX_DQS_B)
        || $isunknown(TX_OE) || $isunknown(TX_DQS_OE)
        || $isunknown(DRV_CODE) || $isunknown(ODT_CODE) || $isunknown(REG_RDATA);
  endfunction

  task automatic case_reset_in_search();
    string outcome;
    int ideal, count;
    real delay_ps;
    begin_case("reset_in_search");
    reset_logic(2);
    delay_ps = 505.0;
    ideal = model.ideal_code(delay_ps);
    train(delay_ps, 27, PATTERN_PRBS7, 120, 0);
    for (count = 0; count < 20 && state() != SEARCH; count++) words(1);
    words(7);
    check(state() == SEARCH, "not in SEARCH when reset");
    RST_N = 0;
    #1;
    check(!outputs_unknown(),
          $sformatf("unknown output in reset: code %h/%h gate %b tx %h/%h/%h/%b/%b drive %h/%h read %h",
                    CODE_DATA, CODE_EDGE, GATE_EN, TX_DATA, TX_DQS, TX_DQS_B, TX_OE, TX_DQS_OE,
                    DRV_CODE, ODT_CODE, REG_RDATA));
    check(!GATE_EN && !TX_OE && !TX_DQS_OE, "GATE_EN or an enable high in reset");
    words(2);
    RST_N = 1;
    words(3);
    check(state() == IDLE && !dut.locked, "not IDLE after reset");
    train(delay_ps, 27, PATTERN_PRBS7, 90, 0);
    await_outcome(80);
    check_lock(ideal, "after reset", outcome);
    end_case({"IDLE after reset, then ", outcome});
    words(30);
  endtask

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------
  string only = "";

  function automatic bit wanted(input string name);
    return only.len() == 0 || only == name;
  endfunction

  initial begin
    wait (model.ready);
    trace = $test$plusargs("trace");
    void'($value$plusargs("case=%s", only));
    $display("logic_tb: parameters from %s", params_path);
    $display("logic_tb: model eye %.1f mV, %.3f UI, centre %.1f ps into the UI",
             model.pad.eye_height_mv, model.pad.eye_width_ui, model.pad.eye_centre_ps);
    reset_logic(3);

    if (wanted("start_phases"))      case_start_phases();
    if (wanted("dq_held_high"))      case_fail("dq_held_high", PATTERN_HIGH, 0.0, CAUSE_NO_VOTES);
    if (wanted("closed_eye"))        case_fail("closed_eye", PATTERN_PRBS7, 400.0, 0);
    if (wanted("pattern_1100"))      case_fail("pattern_1100", PATTERN_1100, 0.0, 0);
    if (wanted("prbs15_data"))       case_fail("prbs15_data", PATTERN_PRBS15, 0.0, 0);
    if (wanted("no_strobe"))         case_no_strobe();
    if (wanted("data_late_128ns"))   case_data_late();
    if (wanted("rclk_sweep"))        case_rclk_sweep(0, 15);
    if (wanted("rclk_sweep"))        case_rclk_sweep(0, 31);
    if (wanted("rclk_sweep"))        case_rclk_sweep(63, 15);
    if (wanted("rclk_sweep"))        case_rclk_sweep(63, 31);
    if (wanted("hold_write_gap_read"))case_hold_resume();
    if (wanted("train_write_read"))  case_write_then_read();
    if (wanted("read_write_read"))   case_write_in_track();
    if (wanted("train_during_read")) case_train_during_read("train_during_read", 1);
    if (wanted("train_during_read_gap")) case_train_during_read("train_during_read_gap", 0);
    if (wanted("forced_tie"))        case_forced_tie();
    if (wanted("track_wrap_63_0"))   case_code_wrap();
    if (wanted("reset_in_search"))   case_reset_in_search();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  // Bounded run
  initial begin
    #(60_000_000_000.0);
    $fatal(1, "logic_tb: time limit reached");
  end

endmodule
