// ============================================================================
// tx_gearbox.sv   write word to nibble shift registers
// ============================================================================
`timescale 1ps/1fs

module tx_gearbox (
    input  logic        wclk,
    input  logic        rst_w_n,
    input  logic [1:0]  slot,
    input  logic [31:0] slot_data,

    input  logic        tclk,
    input  logic        rst_t_n,
    output logic [3:0]  tx_data,
    output logic [3:0]  tx_dqs,
    output logic [3:0]  tx_dqs_b,
    output logic        tx_oe,
    output logic        tx_dqs_oe
);

    localparam logic [1:0] SlotNone     = 2'd0;
    localparam logic [1:0] SlotPreamble = 2'd1;
    localparam logic [1:0] SlotData     = 2'd2;
    localparam logic [1:0] SlotPost     = 2'd3;

    // ------------------------------------------------------------------------
    // Word register on WCLK
    // ------------------------------------------------------------------------
    // The strobe is 0101 in every nibble that carries data, so it is held as
    // one bit a nibble.
    logic [31:0] word_data;
    logic [7:0]  word_strobe;
    logic [7:0]  word_data_enable;
    logic [7:0]  word_strobe_enable;
    logic        word_toggle;
    logic        word_toggle_n;

    always_ff @(posedge wclk or negedge rst_w_n) begin
        if (!rst_w_n) begin
            word_data          <= 32'd0;
            word_strobe        <= 8'd0;
            word_data_enable   <= 8'd0;
            word_strobe_enable <= 8'd0;
            word_toggle        <= 1'b0;
            word_toggle_n      <= 1'b0;
        end else begin
            word_toggle        <= !word_toggle;
            word_toggle_n      <= word_toggle;
            word_data          <= (slot == SlotData) ? slot_data : 32'd0;
            word_strobe        <= (slot == SlotData) ? 8'hFF : 8'h00;
            // DQ is driven low through the preamble's last nibble with the
            // strobe, because at ss_n40C_1v60 the enable leaves the logic
            // 0.1 to 0.16 ns after the data, and its lead before the first
            // bit fell under one UI.
            case (slot)
                SlotNone:     word_data_enable <= 8'h00;
                SlotPreamble: word_data_enable <= 8'h80;
                SlotData:     word_data_enable <= 8'hFF;
                SlotPost:     word_data_enable <= 8'h00;
            endcase
            case (slot)
                SlotNone:     word_strobe_enable <= 8'h00;
                SlotPreamble: word_strobe_enable <= 8'h80;
                SlotData:     word_strobe_enable <= 8'hFF;
                SlotPost:     word_strobe_enable <= 8'h01;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Word boundary on TCLK
    // ------------------------------------------------------------------------
    // TCLK and WCLK come from one reference and rise together, so the word
    // boundary is sampled as a synchronous one-cycle path. The load strobe is
    // a flop that rises two TCLK cycles after the WCLK edge, and the shift
    // registers take the word on the third. The word register is taken only
    // then, a three-cycle path in the constraints.
    //
    // word_toggle_n follows word_toggle one word late, so from the first word
    // after reset exactly one of the two rises at every WCLK edge. Only rising
    // samples are used: a falling sample may land a cycle late without a
    // false load, which gives the crossing the flop's shorter setup for a
    // rising input.
    //
    // At 500 MHz one load flop cannot reach all 56 shift register flops, so
    // there are four copies, one for each pair of nibble columns. Synthesis
    // merges registers with equal inputs, so each copy takes its two rising
    // samples from a different pair of the four samplers, two of them with a
    // reset and two without.
    //
    // The samplers without reset and the loads settle within two TCLK cycles
    // of reset, as the toggles are held low; a load in those cycles takes the
    // word register's reset zeros.
    logic [1:0] toggle_seen;
    logic [1:0] toggle_last;
    logic [1:0] toggle_seen_reset;
    logic [1:0] toggle_last_reset;
    logic [3:0] toggle_rise;
    logic [3:0] load;

    always_ff @(posedge tclk) begin
        toggle_seen <= {word_toggle_n, word_toggle};
        toggle_last <= toggle_seen;
    end

    always_ff @(posedge tclk or negedge rst_t_n) begin
        if (!rst_t_n) begin
            toggle_seen_reset <= 2'd0;
            toggle_last_reset <= 2'd0;
        end else begin
            toggle_seen_reset <= {word_toggle_n, word_toggle};
            toggle_last_reset <= toggle_seen_reset;
        end
    end

    assign toggle_rise = {toggle_seen_reset & ~toggle_last_reset, toggle_seen & ~toggle_last};

    always_ff @(posedge tclk) begin
        load[0] <= toggle_rise[0] | toggle_rise[1];
        load[1] <= toggle_rise[2] | toggle_rise[3];
        load[2] <= toggle_rise[0] | toggle_rise[3];
        load[3] <= toggle_rise[2] | toggle_rise[1];
    end

    // ------------------------------------------------------------------------
    // Shift registers
    // ------------------------------------------------------------------------
    // A load comes eight TCLK cycles after the one before, so by then seven
    // shifts have filled every nibble above the output with zeros, and the
    // word can be ORed in. This keeps a multiplexer's select, and its long
    // select-to-output arc, off the 500 MHz paths.
    logic [31:0] data_shift;
    logic [7:0]  strobe_shift;
    logic [7:0]  strobe_b_shift;
    logic [7:0]  data_enable_shift;
    logic [7:0]  strobe_enable_shift;
    logic [31:0] data_load;
    logic [7:0]  column_load;

    assign column_load = {{2{load[3]}}, {2{load[2]}}, {2{load[1]}}, {2{load[0]}}};

    always_comb
        for (int bit_index = 0; bit_index < 32; bit_index++)
            data_load[bit_index] = column_load[bit_index / 4];

    // The data and strobe registers have no reset, which keeps the slower
    // reset flops off the 500 MHz paths. In reset they load or shift in
    // zeros (ones for the complement), so eight TCLK cycles of reset clear
    // them.
    // The complement strobe has its own register rather than an inverter
    // after strobe_shift, so that DQS# leaves the logic with the same
    // clock-to-output as DQS. Ones shift in above its output, so the word
    // is ANDed in.
    always_ff @(posedge tclk) begin
        data_shift     <= {4'd0, data_shift[31:4]} | (word_data & data_load);
        strobe_shift   <= {1'b0, strobe_shift[7:1]} | (word_strobe & column_load);
        strobe_b_shift <= {1'b1, strobe_b_shift[7:1]} & ~(word_strobe & column_load);
    end

    always_ff @(posedge tclk or negedge rst_t_n) begin
        if (!rst_t_n) begin
            data_enable_shift   <= 8'd0;
            strobe_enable_shift <= 8'd0;
        end else begin
            data_enable_shift   <= {1'b0, data_enable_shift[7:1]} | (word_data_enable & column_load);
            strobe_enable_shift <= {1'b0, strobe_enable_shift[7:1]} | (word_strobe_enable & column_load);
        end
    end

    assign tx_data = data_shift[3:0];
    assign tx_dqs   = {1'b0, strobe_shift[0], 1'b0, strobe_shift[0]};
    assign tx_dqs_b = {1'b1, strobe_b_shift[0], 1'b1, strobe_b_shift[0]};

    // ------------------------------------------------------------------------
    // Output enables
    // ------------------------------------------------------------------------
    // ser4 puts a nibble on the pad 4 to 6.5 ns after its launch, while an
    // enable reaches the driver legs within 1.2 ns. Each enable therefore
    // covers the second to fourth TCLK cycles after its nibble's launch.
    // The enable of the last two cycles is kept in one register, so each
    // output enable is an OR of two flops.
    logic data_enable_last;
    logic data_enable_recent;
    logic strobe_enable_last;
    logic strobe_enable_recent;

    always_ff @(posedge tclk or negedge rst_t_n) begin
        if (!rst_t_n) begin
            data_enable_last     <= 1'b0;
            data_enable_recent   <= 1'b0;
            strobe_enable_last   <= 1'b0;
            strobe_enable_recent <= 1'b0;
            tx_oe                <= 1'b0;
            tx_dqs_oe            <= 1'b0;
        end else begin
            data_enable_last     <= data_enable_shift[0];
            data_enable_recent   <= data_enable_shift[0] | data_enable_last;
            strobe_enable_last   <= strobe_enable_shift[0];
            strobe_enable_recent <= strobe_enable_shift[0] | strobe_enable_last;
            tx_oe                <= data_enable_shift[0] | data_enable_recent;
            tx_dqs_oe            <= strobe_enable_shift[0] | strobe_enable_recent;
        end
    end

endmodule
