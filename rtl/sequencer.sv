// ============================================================================
// sequencer.sv   training, tracking, gate and write control
// ============================================================================
`timescale 1ps/1fs

module sequencer (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        train,
    input  logic        stop,
    input  logic        write_start,
    input  logic        read_enable,
    input  logic [7:0]  write_length,
    input  logic [3:0]  write_guard,
    input  logic [15:0] gate_timeout,

    input  logic        gate_open,
    output logic        gate_enable,
    output logic        gate_open_sync,

    input  logic        search_done,
    input  logic        search_fail,
    input  logic [5:0]  target_next,
    input  logic        word_valid,
    input  logic        word_check_ok,
    input  logic [5:0]  code_data,

    output logic [2:0]  state,
    output logic        accept,
    output logic        search_start,
    output logic        search_enable,
    output logic        load_start,
    output logic        load_trial,
    output logic        track,
    output logic        count_errors,
    output logic        clear_status,

    output logic [1:0]  write_slot,
    output logic        write_busy,
    output logic        write_restart,

    output logic        locked,
    output logic [1:0]  fail_cause,
    output logic [7:0]  lock_time,
    output logic [5:0]  result
);

    localparam logic [2:0] StateIdle   = 3'd0;
    localparam logic [2:0] StateArm    = 3'd1;
    localparam logic [2:0] StateSearch = 3'd2;
    localparam logic [2:0] StateCheck  = 3'd3;
    localparam logic [2:0] StateTrack  = 3'd4;
    localparam logic [2:0] StateHold   = 3'd5;
    localparam logic [2:0] StateFail   = 3'd6;

    localparam logic [1:0] CauseNone        = 2'd0;
    localparam logic [1:0] CauseGateTimeout = 2'd1;
    localparam logic [1:0] CauseNoVotes     = 2'd2;
    localparam logic [1:0] CauseLockTimeout = 2'd3;

    localparam logic [1:0] SlotNone     = 2'd0;
    localparam logic [1:0] SlotPreamble = 2'd1;
    localparam logic [1:0] SlotData     = 2'd2;
    localparam logic [1:0] SlotPost     = 2'd3;

    localparam logic [6:0] LockLimit   = 7'd64;
    localparam logic [2:0] CheckWords  = 3'd4;

    // ------------------------------------------------------------------------
    // Gate opening synchroniser
    // ------------------------------------------------------------------------
    logic gate_meta;
    logic gate_last;
    logic gate_rise;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gate_meta      <= 1'b0;
            gate_open_sync <= 1'b0;
            gate_last      <= 1'b0;
        end else begin
            gate_meta      <= gate_open;
            gate_open_sync <= gate_meta;
            gate_last      <= gate_open_sync;
        end
    end

    assign gate_rise = gate_open_sync && !gate_last;

    // ------------------------------------------------------------------------
    // Write burst and guard
    // ------------------------------------------------------------------------
    logic [1:0] write_phase;
    logic [1:0] write_phase_next;
    logic [7:0] write_left;
    logic [7:0] write_left_next;
    logic [3:0] guard_left;
    logic [3:0] guard_left_next;
    logic       guarding;
    logic       guarding_next;
    logic       write_begins;
    logic       write_busy_next;

    assign write_begins = write_start && (write_length != 8'd0) && !write_busy;

    always_comb begin
        write_phase_next = write_phase;
        write_left_next  = write_left;
        guard_left_next  = guard_left;
        guarding_next    = guarding;
        if (write_begins) begin
            write_phase_next = SlotPreamble;
            write_left_next  = write_length;
        end else begin
            case (write_phase)
                SlotPreamble: write_phase_next = SlotData;
                SlotData: begin
                    write_left_next = write_left - 8'd1;
                    if (write_left == 8'd1)
                        write_phase_next = SlotPost;
                end
                SlotPost: begin
                    write_phase_next = SlotNone;
                    guard_left_next  = write_guard;
                    guarding_next    = (write_guard != 4'd0);
                end
                default: begin
                    if (guarding) begin
                        guard_left_next = guard_left - 4'd1;
                        guarding_next   = (guard_left != 4'd1);
                    end
                end
            endcase
        end
    end

    assign write_busy_next = (write_phase_next != SlotNone) || guarding_next;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            write_phase <= SlotNone;
            write_left  <= 8'd0;
            guard_left  <= 4'd0;
            guarding    <= 1'b0;
            write_busy  <= 1'b0;
        end else begin
            write_phase <= write_phase_next;
            write_left  <= write_left_next;
            guard_left  <= guard_left_next;
            guarding    <= guarding_next;
            write_busy  <= write_busy_next;
        end
    end

    assign write_slot    = write_phase;
    assign write_restart = write_begins;

    // ------------------------------------------------------------------------
    // State machine
    // ------------------------------------------------------------------------
    logic [2:0]  state_next;
    logic [1:0]  drop_left;
    logic [1:0]  drop_left_next;
    logic [15:0] gate_count;
    logic [6:0]  lock_count;
    logic [2:0]  check_count;
    logic [2:0]  check_count_next;
    logic [5:0]  result_distance;
    logic        code_near;
    logic        gate_expired;
    logic        lock_expired;
    logic        lock_declared;
    logic        enter_arm;
    logic        fail_now;
    logic [1:0]  fail_now_cause;
    logic        gate_enable_next;

    assign result_distance = code_data - result;
    assign code_near       = (result_distance <= 6'd2) || (result_distance >= 6'd62);
    assign gate_expired    = (state == StateArm) && gate_enable && (gate_timeout != 16'd0)
                          && (gate_count + 16'd1 >= gate_timeout);
    assign lock_expired    = (lock_count + 7'd1 > LockLimit);
    assign accept          = gate_rise && gate_enable && !write_busy && !write_begins
                          && (state == StateArm || state == StateHold);

    always_comb begin
        state_next       = state;
        enter_arm        = 1'b0;
        fail_now         = 1'b0;
        fail_now_cause   = CauseNone;
        lock_declared    = 1'b0;
        check_count_next = check_count;

        if (stop) begin
            state_next = StateIdle;
        end else if (train) begin
            state_next = StateArm;
            enter_arm  = 1'b1;
        end else begin
            case (state)
                StateArm: begin
                    if (accept) begin
                        state_next = StateSearch;
                    end else if (gate_expired) begin
                        fail_now       = 1'b1;
                        fail_now_cause = CauseGateTimeout;
                    end
                end
                StateSearch: begin
                    if (write_begins) begin
                        state_next = StateArm;
                        enter_arm  = 1'b1;
                    end else if (search_fail) begin
                        fail_now       = 1'b1;
                        fail_now_cause = CauseNoVotes;
                    end else if (search_done) begin
                        state_next       = StateCheck;
                        check_count_next = word_check_ok ? 3'd1 : 3'd0;
                        if (lock_expired) begin
                            fail_now       = 1'b1;
                            fail_now_cause = CauseLockTimeout;
                        end
                    end else if (lock_expired) begin
                        fail_now       = 1'b1;
                        fail_now_cause = CauseLockTimeout;
                    end
                end
                StateCheck: begin
                    if (write_begins) begin
                        state_next = StateArm;
                        enter_arm  = 1'b1;
                    end else begin
                        if (word_valid)
                            check_count_next = (word_check_ok && code_near) ? check_count + 3'd1 : 3'd0;
                        if (check_count_next == CheckWords) begin
                            state_next    = StateTrack;
                            lock_declared = 1'b1;
                        end else if (lock_expired) begin
                            fail_now       = 1'b1;
                            fail_now_cause = CauseLockTimeout;
                        end
                    end
                end
                StateTrack: begin
                    if (write_begins || write_busy || !read_enable)
                        state_next = StateHold;
                end
                StateHold: begin
                    if (accept)
                        state_next = StateTrack;
                end
                default: ;
            endcase
            if (fail_now)
                state_next = StateFail;
        end
    end

    // ------------------------------------------------------------------------
    // Gate enable
    // ------------------------------------------------------------------------
    // GATE_EN drops for two words at a training request and stays low for a
    // whole write and its guard, so dqs_gate releases GATE_OPEN and the slice
    // never opens the gate on its own write strobe. ARM raises it only while
    // READ_EN is set, so a request made during a read waits for the host's
    // next read instead of opening on the running burst's postamble.
    logic armed_next;

    assign drop_left_next = train ? 2'd2 : (drop_left != 2'd0) ? drop_left - 2'd1 : 2'd0;

    always_comb begin
        case (state_next)
            StateSearch, StateCheck:           armed_next = 1'b1;
            StateArm, StateTrack, StateHold:   armed_next = read_enable;
            default:                           armed_next = 1'b0;
        endcase
    end

    assign gate_enable_next = armed_next && (drop_left_next == 2'd0) && !write_busy_next;

    // ------------------------------------------------------------------------
    // State registers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= StateIdle;
            drop_left   <= 2'd0;
            gate_enable <= 1'b0;
            gate_count  <= 16'd0;
            lock_count  <= 7'd0;
            check_count <= 3'd0;
            locked      <= 1'b0;
            fail_cause  <= CauseNone;
            lock_time   <= 8'd0;
            result      <= 6'd0;
        end else begin
            state       <= state_next;
            drop_left   <= drop_left_next;
            gate_enable <= gate_enable_next;
            check_count <= check_count_next;

            if (enter_arm)
                gate_count <= 16'd0;
            else if (state == StateArm && gate_enable)
                gate_count <= gate_count + 16'd1;

            // Lock time counts from the edge that first sampled GATE_OPEN high,
            // two edges before this one.
            if (accept && state == StateArm)
                lock_count <= 7'd3;
            else if ((state == StateSearch || state == StateCheck) && lock_count != 7'h7F)
                lock_count <= lock_count + 7'd1;

            if (search_done && state == StateSearch)
                result <= target_next;

            if (stop || train) begin
                locked     <= 1'b0;
                fail_cause <= CauseNone;
                lock_time  <= 8'd0;
            end else begin
                if (lock_declared) begin
                    locked    <= 1'b1;
                    lock_time <= {1'b0, lock_count + 7'd1};
                end
                if (fail_now)
                    fail_cause <= fail_now_cause;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Controls of the datapath
    // ------------------------------------------------------------------------
    assign search_start  = accept && (state == StateArm);
    assign search_enable = (state == StateSearch) && !stop && !train && !write_begins;
    assign load_start    = (state_next == StateIdle);
    assign load_trial    = enter_arm;
    assign track         = (state == StateTrack);
    assign count_errors  = (state == StateTrack);
    assign clear_status  = stop || train;

endmodule
