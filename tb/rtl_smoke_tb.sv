// ============================================================================
// rtl_smoke_tb.sv   directed logic bench on a behavioural eye
// ============================================================================
`timescale 1ps/1fs

module rtl_smoke_tb;

    localparam real WordPs    = 16000.0;
    localparam real UiPs      = 500.0;
    localparam real CodePs    = 15.625;
    localparam real JitterPs  = 15.0;
    localparam int  LineIdle  = 0;
    localparam int  LinePrbs  = 1;
    localparam int  LineHigh  = 2;
    localparam int  LineNoise = 3;

    // ------------------------------------------------------------------------
    // Device
    // ------------------------------------------------------------------------
    logic        WCLK = 1'b1;
    logic        TCLK = 1'b1;
    logic        RST_N = 1'b0;
    logic        RCLK = 1'b0;
    logic [7:0]  RX_DATA = 8'd0;
    logic [7:0]  RX_EDGE = 8'd0;
    logic        GATE_OPEN = 1'b0;
    logic [5:0]  CODE_DATA;
    logic [5:0]  CODE_EDGE;
    logic        GATE_EN;
    logic [3:0]  TX_DATA;
    logic [3:0]  TX_DQS;
    logic [3:0]  TX_DQS_B;
    logic        TX_OE;
    logic        TX_DQS_OE;
    logic [6:0]  DRV_CODE;
    logic [4:0]  ODT_CODE;
    logic        REG_WE = 1'b0;
    logic [3:0]  REG_ADDR = 4'd0;
    logic [15:0] REG_WDATA = 16'd0;
    logic [15:0] REG_RDATA;

    duffel_logic dut (.*);

    always #8000 WCLK = !WCLK;
    always #1000 TCLK = !TCLK;

    // ------------------------------------------------------------------------
    // Line model
    // ------------------------------------------------------------------------
    logic [126:0] prbs_bits;
    int           line_mode = LineIdle;
    real          data_start = 1.0e12;
    real          phase_offset = 0.0;
    int unsigned  noise_seed = 1;

    initial begin
        logic [6:0] state;
        state = 7'h7F;
        for (int index = 0; index < 127; index++) begin
            prbs_bits[index] = state[6] ^ state[5];
            state = {state[5:0], prbs_bits[index]};
        end
    end

    function automatic logic line_at(input real time_ps);
        real    offset;
        int     bit_index;
        real    fraction;
        if (line_mode == LineIdle || line_mode == LineHigh || time_ps < data_start)
            return 1'b1;
        if (line_mode == LineNoise)
            return 1'($urandom(noise_seed) % 2);
        offset    = time_ps - data_start;
        bit_index = $rtoi(offset / UiPs);
        fraction  = offset - bit_index * UiPs;
        if (fraction < JitterPs || fraction > UiPs - JitterPs)
            return 1'($urandom(noise_seed) % 2);
        return prbs_bits[bit_index % 127];
    endfunction

    // ------------------------------------------------------------------------
    // Interpolator, slicers and demux
    // ------------------------------------------------------------------------
    // The PI sees CODE_DATA 1 ns late and applies a code after two of its
    // edges agree. Each beat holds four clock periods and is presented two
    // periods before the RCLK edge that captures it, so its oldest sample is
    // 8.25 ns old at capture.
    logic [5:0] code_at_pi = 6'd0;
    always @(CODE_DATA) code_at_pi <= #1000 CODE_DATA;

    int  pi_code;
    int  seen_last;
    real edge_time;
    int  period;
    logic [1:0] period_data [0:7];
    logic [1:0] period_edge [0:7];
    int         period_code [0:7];
    int         beat_code_low;
    int         beat_code_high;

    task automatic pi_reset(input real phase, input int code, input int rclk_slot);
        pi_code   = code;
        seen_last = code;
        edge_time = $realtime + 1000.0 - (($realtime - phase - code * CodePs) - 1000.0 * $floor(($realtime - phase - code * CodePs) / 1000.0));
        period    = rclk_slot;
    endtask

    initial begin
        pi_reset(0.0, 0, 0);
        forever begin
            #(edge_time - $realtime);
            clock_edge();
        end
    end

    task automatic clock_edge();
        int   seen;
        int   step;
        int   slot;
        int   first;
        slot = period % 8;
        period_data[slot] = {line_at(edge_time + 500.0), line_at(edge_time)};
        period_edge[slot] = {line_at(edge_time + 750.0), line_at(edge_time + 250.0)};
        period_code[slot] = pi_code;

        if (period % 4 == 0)
            RCLK = 1'b1;
        if (period % 4 == 2)
            RCLK = 1'b0;
        if (period % 4 == 2 && period >= 6) begin
            first = period - 6;
            beat_code_low  = period_code[(first + 7) % 8];
            beat_code_high = beat_code_low;
            for (int beat = 0; beat < 4; beat++) begin
                RX_DATA[2*beat]     = period_data[(first + beat) % 8][0];
                RX_DATA[2*beat + 1] = period_data[(first + beat) % 8][1];
                RX_EDGE[2*beat]     = period_edge[(first + beat + 7) % 8][1];
                RX_EDGE[2*beat + 1] = period_edge[(first + beat) % 8][0];
                if (period_code[(first + beat) % 8] < beat_code_low)
                    beat_code_low = period_code[(first + beat) % 8];
                if (period_code[(first + beat) % 8] > beat_code_high)
                    beat_code_high = period_code[(first + beat) % 8];
            end
        end

        seen = code_at_pi;
        step = 0;
        if (seen == seen_last && seen != pi_code) begin
            step    = ((seen - pi_code + 96) % 64) - 32;
            pi_code = seen;
        end
        seen_last = seen;
        edge_time = edge_time + 1000.0 + step * CodePs;
        period    = period + 1;
    endtask

    // ------------------------------------------------------------------------
    // Strobe gate
    // ------------------------------------------------------------------------
    real open_time = 1.0e12;
    always @(negedge GATE_EN) GATE_OPEN = 1'b0;
    // Polled off the clock edges to avoid a race with the synchroniser
    initial begin
        #125;
        forever begin
            #250;
            if (GATE_EN && $realtime >= open_time && !GATE_OPEN)
                GATE_OPEN = 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Epoch shadow of the receive FIFO
    // ------------------------------------------------------------------------
    // Mirrors each FIFO entry with the lowest and highest PI code of its
    // samples, so a search decision can be checked against the trial code.
    int rx_low, rx_high, held_low, held_high;
    int entry_low [0:3];
    int entry_high [0:3];
    int stale_decisions = 0;
    int decisions = 0;

    always @(posedge RCLK) begin
        int pointer;
        int slot;
        pointer = dut.u_rx_fifo.write_pointer[1:0];
        slot    = 0;
        for (int index = 0; index < 16; index++)
            if (dut.u_rx_fifo.write_select[index]) slot = index % 4;
        if (slot == 0) begin
            entry_low[pointer]  = held_low;
            entry_high[pointer] = held_high;
        end else begin
            if (held_low < entry_low[pointer])   entry_low[pointer]  = held_low;
            if (held_high > entry_high[pointer]) entry_high[pointer] = held_high;
        end
        held_low  = beat_code_low;
        held_high = beat_code_high;
    end

    always @(posedge WCLK) begin
        int entry;
        if (dut.u_sar_search.decide) begin
            entry = dut.u_rx_fifo.read_pointer[1:0];
            decisions++;
            if (entry_low[entry] != CODE_DATA || entry_high[entry] != CODE_DATA)
                stale_decisions++;
        end
    end

    // ------------------------------------------------------------------------
    // Register access
    // ------------------------------------------------------------------------
    task automatic reg_write(input logic [3:0] address, input logic [15:0] value);
        @(negedge WCLK);
        REG_WE    = 1'b1;
        REG_ADDR  = address;
        REG_WDATA = value;
        @(negedge WCLK);
        REG_WE    = 1'b0;
    endtask

    task automatic reg_read(input logic [3:0] address, output logic [15:0] value);
        @(negedge WCLK);
        REG_ADDR = address;
        #1;
        value = REG_RDATA;
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int failures = 0;

    task automatic expect_true(input logic condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic int ideal_code();
        real position;
        position = (data_start + 250.0 - phase_offset) - UiPs * $floor((data_start + 250.0 - phase_offset) / UiPs);
        return $rtoi(position / CodePs + 0.5) % 32;
    endfunction

    function automatic int code_error(input int code, input int ideal);
        int difference;
        difference = ((code - ideal) % 32 + 32) % 32;
        return (difference > 16) ? 32 - difference : difference;
    endfunction

    // ------------------------------------------------------------------------
    // One training run
    // ------------------------------------------------------------------------
    int  code_trace [0:127];
    int  trace_length;

    int  rclk_slot = 0;
    int  search_words = 0;
    real reset_offset = 0.0;

    task automatic start_run(input real phase, input int start_code, input real start_delay, input int mode);
        RST_N = 1'b0;
        line_mode  = LineIdle;
        open_time  = 1.0e12;
        data_start = 1.0e12;
        GATE_OPEN  = 1'b0;
        repeat (3) @(posedge WCLK);
        phase_offset = phase;
        pi_reset(phase, 0, rclk_slot);
        #(reset_offset);
        RST_N = 1'b1;
        repeat (4) @(posedge WCLK);
        reg_write(4'h3, {10'd0, 6'(start_code)});
        reg_write(4'h5, 16'(search_words));
        repeat (6) @(posedge WCLK);
        pi_reset(phase, start_code, rclk_slot);
        reg_write(4'h0, 16'h0003);
        data_start = $realtime + start_delay;
        open_time  = data_start + 1000.0;
        line_mode  = mode;
    endtask

    task automatic run_training(input real phase, input int start_code, input real start_delay,
                                input int mode, output int lock_words, output int status);
        int ideal;
        start_run(phase, start_code, start_delay, mode);
        wait (GATE_OPEN);
        trace_length = 0;
        for (int word = 0; word < 100; word++) begin
            @(posedge WCLK);
            #1;
            code_trace[word] = CODE_DATA;
            trace_length = word + 1;
        end
        reg_read(4'h8, status);
        ideal = ideal_code();
        lock_words = -1;
        if (status[2:0] == 3'd4 || status[2:0] == 3'd5) begin
            lock_words = 0;
            for (int word = trace_length - 1; word >= 0; word--) begin
                if (code_error(code_trace[word], ideal) > 2) begin
                    lock_words = word + 2;
                    break;
                end
            end
            if (lock_words == 0)
                lock_words = 1;
            if (lock_words > trace_length)
                lock_words = -1;
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        int          lock_words;
        int          status_word;
        logic [15:0] value;
        logic [15:0] lock_register;
        int          runs;
        int          locked_runs;
        int          worst;
        int          total;
        int          histogram [0:100];
        real         phase;
        real         delay;
        int          code;
        int          worst_result;

        for (int index = 0; index <= 100; index++) histogram[index] = 0;

        // Start phases over one turn
        runs = 64;
        worst_result = 0;
        locked_runs = 0;
        worst = 0;
        total = 0;
        for (int run = 0; run < runs; run++) begin
            phase = run * 1000.0 / runs + 3.0;
            code  = (run * 37 + 5) % 64;
            delay = 96000.0 + ((run * 7919) % 16000);
            noise_seed = run + 11;
            rclk_slot  = (run * 3) % 4;
            reset_offset = ((run * 5) % 16) * 1000.0 + 500.0;
            run_training(phase, code, delay, LinePrbs, lock_words, status_word);
            reg_read(4'hB, lock_register);
            reg_read(4'h9, value);
            if (code_error(value[13:8], ideal_code()) > worst_result)
                worst_result = code_error(value[13:8], ideal_code());
            if (lock_words > 0) begin
                locked_runs++;
                total += lock_words;
                if (lock_words > worst) worst = lock_words;
                histogram[lock_words]++;
            end
            $display("run %2d phase %6.1f ps start %2d ideal %2d result %2d code %2d state %0d lock %3d words, LOCK_TIME %0d",
                     run, phase, code, ideal_code(), value[13:8], CODE_DATA, status_word[2:0], lock_words, lock_register);
        end
        $display("locked %0d of %0d, worst %0d words, mean %0.1f words", locked_runs, runs, worst,
                 (locked_runs > 0) ? real'(total) / locked_runs : 0.0);
        $display("search decisions %0d, on stale votes %0d, worst search result %0d codes off", decisions,
                 stale_decisions, worst_result);
        expect_true(locked_runs == runs, "every start locks");
        expect_true(worst <= 48, "lock within 48 words");
        expect_true(stale_decisions == 0, "no decision on stale votes");
        expect_true(worst_result <= 2, "every search ends within 2 codes");

        // DQ held high
        run_training(200.0, 0, 96000.0, LineHigh, lock_words, status_word);
        $display("held high: state %0d cause %0d", status_word[2:0], status_word[6:5]);
        expect_true(status_word[2:0] == 3'd6 && status_word[6:5] == 2'd2, "held high ends in FAIL, no transitions");

        // Closed eye
        run_training(200.0, 0, 96000.0, LineNoise, lock_words, status_word);
        $display("closed eye: state %0d cause %0d", status_word[2:0], status_word[6:5]);
        expect_true(status_word[2:0] == 3'd6 && status_word[6:5] == 2'd3, "closed eye ends in FAIL, lock time-out");

        // No gate opening
        start_run(300.0, 10, 96000.0, LinePrbs);
        reg_write(4'h7, 16'd40);
        open_time = 1.0e12;
        repeat (60) @(posedge WCLK);
        reg_read(4'h8, value);
        $display("no opening: state %0d cause %0d", value[2:0], value[6:5]);
        expect_true(value[2:0] == 3'd6 && value[6:5] == 2'd1 && value[7], "no opening ends in FAIL, gate time-out");

        // Two words a search step
        search_words = 1;
        run_training(640.0, 17, 100000.0, LinePrbs, lock_words, status_word);
        reg_read(4'h9, value);
        reg_read(4'hB, lock_register);
        $display("two vote words: state %0d result %0d ideal %0d LOCK_TIME %0d", status_word[2:0], value[13:8],
                 ideal_code(), lock_register);
        expect_true(status_word[2:0] == 3'd4 && code_error(value[13:8], ideal_code()) <= 2, "two vote words lock");
        search_words = 0;

        // Train, write, read, training during a read
        run_training(420.0, 40, 100000.0, LinePrbs, lock_words, status_word);
        expect_true(status_word[2:0] == 3'd4, "trained into TRACK");
        expect_true(DRV_CODE == 7'b0111111 && ODT_CODE == 5'b01111, "driver and termination defaults");
        reg_read(4'hA, value);
        expect_true(value == 16'd0, "no PRBS errors in TRACK");

        reg_read(4'h9, value);
        code = value[5:0];
        reg_write(4'h1, 16'h0402);
        fork
            reg_write(4'h0, 16'h0006);
            begin
                @(negedge GATE_EN);
            end
        join
        reg_read(4'h8, value);
        expect_true(value[2:0] == 3'd5, "write sends TRACK to HOLD");
        expect_true(value[10], "write busy during burst");
        begin
            int oe_cycles;
            int dqs_cycles;
            int nibbles;
            int bit_errors;
            oe_cycles  = 0;
            dqs_cycles = 0;
            nibbles    = 0;
            bit_errors = 0;
            repeat (80) begin
                @(posedge TCLK);
                if (TX_OE) oe_cycles++;
                if (TX_DQS_OE) dqs_cycles++;
                expect_true(TX_DQS_B == ~TX_DQS, "complement strobe nibble");
                if (TX_DQS == 4'b0101) begin
                    for (int index = 0; index < 4; index++)
                        if (TX_DATA[index] != prbs_bits[4*nibbles + index])
                            bit_errors++;
                    nibbles++;
                end
                expect_true(!GATE_EN || !dut.u_sequencer.write_busy, "gate low during write");
            end
            $display("write of 2 words: TX_OE %0d cycles, TX_DQS_OE %0d cycles, %0d data nibbles, %0d bit errors",
                     oe_cycles, dqs_cycles, nibbles, bit_errors);
            expect_true(oe_cycles == 18 && dqs_cycles == 20, "enables cover the burst");
            expect_true(nibbles == 16 && bit_errors == 0, "write data is PRBS-7 in serial order");
        end
        repeat (10) @(posedge WCLK);
        expect_true(GATE_EN, "gate armed again after the guard");
        data_start = $realtime + 40000.0;
        open_time  = data_start + 1000.0;
        wait (GATE_OPEN);
        repeat (4) @(posedge WCLK);
        reg_read(4'h8, value);
        expect_true(value[2:0] == 3'd4, "read resumes TRACK");
        expect_true(code_error(CODE_DATA, code) <= 1, "TRACK resumes at the held code");
        reg_write(4'h0, 16'h0003);
        reg_read(4'h8, value);
        expect_true(value[2:0] == 3'd1 && !GATE_EN, "training request drops the gate and arms");
        data_start = $realtime + 64000.0;
        open_time  = data_start + 1000.0;
        wait (GATE_OPEN);
        repeat (60) @(posedge WCLK);
        reg_read(4'h8, value);
        expect_true(value[2:0] == 3'd4, "training during a read locks again");

        // Tracking of a 100 ps eye step
        data_start = data_start + 100.0;
        repeat (160) @(posedge WCLK);
        #1;
        $display("eye step of 6.4 codes: code %0d ideal %0d", CODE_DATA, ideal_code());
        expect_true(code_error(CODE_DATA, ideal_code()) <= 2, "TRACK follows an eye step");

        $display("smoke failures = %0d", failures);
        $finish;
    end

endmodule
