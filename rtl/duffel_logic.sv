// ============================================================================
// duffel_logic.sv   phase search, loop and write logic of the slice
// ============================================================================
`timescale 1ps/1fs

module duffel_logic (
    input  logic        WCLK,
    input  logic        TCLK,
    input  logic        RST_N,
    input  logic        RCLK,
    input  logic [7:0]  RX_DATA,
    input  logic [7:0]  RX_EDGE,
    input  logic        GATE_OPEN,
    output logic [5:0]  CODE_DATA,
    output logic [5:0]  CODE_EDGE,
    output logic        GATE_EN,
    output logic [3:0]  TX_DATA,
    output logic [3:0]  TX_DQS,
    output logic [3:0]  TX_DQS_B,
    output logic        TX_OE,
    output logic        TX_DQS_OE,
    output logic [6:0]  DRV_CODE,
    output logic [4:0]  ODT_CODE,
    input  logic        REG_WE,
    input  logic [3:0]  REG_ADDR,
    input  logic [15:0] REG_WDATA,
    output logic [15:0] REG_RDATA
);

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------
    logic rst_w_n;
    logic rst_t_n;
    logic rst_r_n;

    reset_sync u_reset_w (.clk(WCLK), .rst_n(RST_N), .rst_n_sync(rst_w_n));
    reset_sync u_reset_t (.clk(TCLK), .rst_n(RST_N), .rst_n_sync(rst_t_n));
    reset_sync u_reset_r (.clk(RCLK), .rst_n(RST_N), .rst_n_sync(rst_r_n));

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    logic        train;
    logic        stop;
    logic        write_start;
    logic        error_clear;
    logic        read_enable;
    logic [1:0]  write_source;
    logic        check_long;
    logic [7:0]  write_length;
    logic [3:0]  write_guard;
    logic [15:0] pattern;
    logic [5:0]  start_code;
    logic [3:0]  kp_shift;
    logic [3:0]  ki_shift;
    logic [7:0]  decimation;
    logic [1:0]  vote_words;
    logic [15:0] gate_timeout;

    logic [2:0]  state;
    logic        locked;
    logic [1:0]  fail_cause;
    logic [7:0]  lock_time;
    logic [5:0]  result;
    logic        gate_open_sync;
    logic        write_busy;
    logic [15:0] error_count;
    logic [15:0] accumulator;
    logic [15:0] integral;

    regs u_regs (
        .clk            (WCLK),
        .rst_n          (rst_w_n),
        .reg_we         (REG_WE),
        .reg_addr       (REG_ADDR),
        .reg_wdata      (REG_WDATA),
        .reg_rdata      (REG_RDATA),
        .train          (train),
        .stop           (stop),
        .write_start    (write_start),
        .error_clear    (error_clear),
        .read_enable    (read_enable),
        .write_source   (write_source),
        .check_long     (check_long),
        .write_length   (write_length),
        .write_guard    (write_guard),
        .pattern        (pattern),
        .start_code     (start_code),
        .kp_shift       (kp_shift),
        .ki_shift       (ki_shift),
        .decimation     (decimation),
        .vote_words     (vote_words),
        .drv_code       (DRV_CODE),
        .odt_code       (ODT_CODE),
        .gate_timeout   (gate_timeout),
        .state          (state),
        .locked         (locked),
        .fail_cause     (fail_cause),
        .gate_enable    (GATE_EN),
        .gate_open_sync (gate_open_sync),
        .write_busy     (write_busy),
        .code_data      (CODE_DATA),
        .result         (result),
        .error_count    (error_count),
        .lock_time      (lock_time),
        .accumulator    (accumulator),
        .integral       (integral)
    );

    // ------------------------------------------------------------------------
    // Receive path
    // ------------------------------------------------------------------------
    logic [3:0]  epoch_gray;
    logic [7:0]  beat_data;
    logic [7:0]  beat_edge;
    logic        beat_prev;
    logic [3:0]  beat_tag;
    logic        accept;
    logic        word_valid;
    logic [31:0] word_data;
    logic [3:0]  word_tag;

    // The vote counts are nets, because Icarus cannot force a variable that
    // a port drives continuously.
    wire  [5:0]  word_early;
    wire  [5:0]  word_late;

    rx_capture u_rx_capture (
        .rclk       (RCLK),
        .rst_n      (rst_r_n),
        .rx_data    (RX_DATA),
        .rx_edge    (RX_EDGE),
        .epoch_gray (epoch_gray),
        .beat_data  (beat_data),
        .beat_edge  (beat_edge),
        .beat_prev  (beat_prev),
        .beat_tag   (beat_tag)
    );

    rx_fifo u_rx_fifo (
        .rclk       (RCLK),
        .rst_r_n    (rst_r_n),
        .beat_data  (beat_data),
        .beat_edge  (beat_edge),
        .beat_prev  (beat_prev),
        .beat_tag   (beat_tag),
        .wclk       (WCLK),
        .rst_w_n    (rst_w_n),
        .flush      (accept),
        .word_valid (word_valid),
        .word_data  (word_data),
        .word_tag   (word_tag),
        .word_early (word_early),
        .word_late  (word_late)
    );

    // ------------------------------------------------------------------------
    // Search, loop filter and code stepper
    // ------------------------------------------------------------------------
    logic        search_start;
    logic        search_enable;
    logic        search_decide;
    logic        search_keep;
    logic [4:0]  keep_bits;
    logic [4:0]  clear_bits;
    logic [4:0]  search_bits;
    logic        search_done;
    logic        search_fail;
    logic        load_start;
    logic        load_trial;
    logic        track;
    logic [5:0]  target_next;
    logic        settled;
    logic        word_current;

    // A word counts for a step only if it carries the epoch of the code now
    // applied, and the stepper has reached the trial code.
    assign word_current = settled && (word_tag == epoch_gray);

    sar_search u_sar_search (
        .clk           (WCLK),
        .rst_n         (rst_w_n),
        .enable        (search_enable),
        .start         (search_start),
        .word_valid    (word_valid),
        .word_current  (word_current),
        .word_early    (word_early),
        .word_late     (word_late),
        .vote_words    (vote_words),
        .register_bits (accumulator[14:10]),
        .decide        (search_decide),
        .decided_keep  (search_keep),
        .keep_bits     (keep_bits),
        .clear_bits    (clear_bits),
        .decided_bits  (search_bits),
        .done          (search_done),
        .fail          (search_fail)
    );

    loop_filter u_loop_filter (
        .clk          (WCLK),
        .rst_n        (rst_w_n),
        .load_start   (load_start),
        .start_code   (start_code),
        .load_trial   (load_trial),
        .search_write (search_decide),
        .search_bits  (search_bits),
        .track        (track),
        .word_valid   (word_valid),
        .word_early   (word_early),
        .word_late    (word_late),
        .kp_shift     (kp_shift),
        .ki_shift     (ki_shift),
        .decimation   (decimation),
        .accumulator  (accumulator),
        .integral     (integral),
        .target_next  (target_next)
    );

    code_stepper u_code_stepper (
        .clk         (WCLK),
        .rst_n       (rst_w_n),
        .target      (accumulator[15:10]),
        .direct      (search_decide),
        .direct_keep (search_keep),
        .keep_code   ({accumulator[15], keep_bits}),
        .clear_code  ({accumulator[15], clear_bits}),
        .target_next (target_next),
        .bump        (search_start),
        .code_data   (CODE_DATA),
        .code_edge   (CODE_EDGE),
        .settled     (settled),
        .epoch_gray  (epoch_gray)
    );

    // ------------------------------------------------------------------------
    // PRBS generator and checker
    // ------------------------------------------------------------------------
    logic [1:0]  write_slot;
    logic        write_restart;
    logic [31:0] generate_word;
    logic [31:0] slot_data;
    logic        short_ok;
    logic        count_errors;
    logic        clear_status;

    prbs u_prbs (
        .clk              (WCLK),
        .rst_n            (rst_w_n),
        .generate_restart (write_restart),
        .generate_advance (write_slot == 2'd2),
        .generate_long    (write_source == 2'd1),
        .generate_word    (generate_word),
        .word_valid       (word_valid),
        .word_restart     (accept),
        .word_data        (word_data),
        .check_long       (check_long),
        .short_ok         (short_ok),
        .count_errors     (count_errors),
        .clear_errors     (error_clear || clear_status),
        .error_count      (error_count)
    );

    assign slot_data = write_source[1] ? {pattern, pattern} : generate_word;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    sequencer u_sequencer (
        .clk            (WCLK),
        .rst_n          (rst_w_n),
        .train          (train),
        .stop           (stop),
        .write_start    (write_start),
        .read_enable    (read_enable),
        .write_length   (write_length),
        .write_guard    (write_guard),
        .gate_timeout   (gate_timeout),
        .gate_open      (GATE_OPEN),
        .gate_enable    (GATE_EN),
        .gate_open_sync (gate_open_sync),
        .search_done    (search_done),
        .search_fail    (search_fail),
        .target_next    (target_next),
        .word_valid     (word_valid),
        .word_check_ok  (short_ok),
        .code_data      (CODE_DATA),
        .state          (state),
        .accept         (accept),
        .search_start   (search_start),
        .search_enable  (search_enable),
        .load_start     (load_start),
        .load_trial     (load_trial),
        .track          (track),
        .count_errors   (count_errors),
        .clear_status   (clear_status),
        .write_slot     (write_slot),
        .write_busy     (write_busy),
        .write_restart  (write_restart),
        .locked         (locked),
        .fail_cause     (fail_cause),
        .lock_time      (lock_time),
        .result         (result)
    );

    // ------------------------------------------------------------------------
    // Transmit gearbox
    // ------------------------------------------------------------------------
    tx_gearbox u_tx_gearbox (
        .wclk      (WCLK),
        .rst_w_n   (rst_w_n),
        .slot      (write_slot),
        .slot_data (slot_data),
        .tclk      (TCLK),
        .rst_t_n   (rst_t_n),
        .tx_data   (TX_DATA),
        .tx_dqs    (TX_DQS),
        .tx_dqs_b  (TX_DQS_B),
        .tx_oe     (TX_OE),
        .tx_dqs_oe (TX_DQS_OE)
    );

endmodule
