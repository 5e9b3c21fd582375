// ============================================================================
// tx_gearbox_reference.sv   previous tx_gearbox, reference for its rework
// ============================================================================
`timescale 1ps/1fs

module tx_gearbox_reference (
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

    always_ff @(posedge wclk or negedge rst_w_n) begin
        if (!rst_w_n) begin
            word_data          <= 32'd0;
            word_strobe        <= 8'd0;
            word_data_enable   <= 8'd0;
            word_strobe_enable <= 8'd0;
            word_toggle        <= 1'b0;
        end else begin
            word_toggle        <= !word_toggle;
            word_data          <= (slot == SlotData) ? slot_data : 32'd0;
            word_strobe        <= (slot == SlotData) ? 8'hFF : 8'h00;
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
    // TCLK and WCLK come from one reference and rise together, so the toggle
    // and the word register are sampled as synchronous one-cycle paths. The
    // load strobe is itself a flop, so the shift register selects carry no
    // logic in front of their fanout, and it loads three TCLK cycles after
    // the WCLK edge. It needs no reset because its inputs are held low in
    // reset.
    logic toggle_seen;
    logic toggle_last;
    logic load;

    always_ff @(posedge tclk or negedge rst_t_n) begin
        if (!rst_t_n) begin
            toggle_seen <= 1'b0;
            toggle_last <= 1'b0;
        end else begin
            toggle_seen <= word_toggle;
            toggle_last <= toggle_seen;
        end
    end

    always_ff @(posedge tclk)
        load <= toggle_seen ^ toggle_last;

    // ------------------------------------------------------------------------
    // Shift registers
    // ------------------------------------------------------------------------
    logic [31:0] data_shift;
    logic [7:0]  strobe_shift;
    logic [7:0]  strobe_b_shift;
    logic [7:0]  data_enable_shift;
    logic [7:0]  strobe_enable_shift;

    // The data and strobe registers have no reset, which keeps the slower
    // reset flops off the 500 MHz paths. Load stays low in reset and zeros
    // (ones for the complement) shift in from the top, so eight TCLK cycles
    // of reset clear them.
    // The complement strobe has its own register rather than an inverter
    // after strobe_shift, so that DQS# leaves the logic with the same
    // clock-to-output as DQS.
    always_ff @(posedge tclk) begin
        if (load) begin
            data_shift     <= word_data;
            strobe_shift   <= word_strobe;
            strobe_b_shift <= ~word_strobe;
        end else begin
            data_shift     <= {4'd0, data_shift[31:4]};
            strobe_shift   <= {1'b0, strobe_shift[7:1]};
            strobe_b_shift <= {1'b1, strobe_b_shift[7:1]};
        end
    end

    always_ff @(posedge tclk or negedge rst_t_n) begin
        if (!rst_t_n) begin
            data_enable_shift   <= 8'd0;
            strobe_enable_shift <= 8'd0;
        end else if (load) begin
            data_enable_shift   <= word_data_enable;
            strobe_enable_shift <= word_strobe_enable;
        end else begin
            data_enable_shift   <= {1'b0, data_enable_shift[7:1]};
            strobe_enable_shift <= {1'b0, strobe_enable_shift[7:1]};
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
    logic [1:0] data_enable_delay;
    logic [1:0] strobe_enable_delay;

    always_ff @(posedge tclk or negedge rst_t_n) begin
        if (!rst_t_n) begin
            data_enable_delay   <= 2'd0;
            strobe_enable_delay <= 2'd0;
            tx_oe               <= 1'b0;
            tx_dqs_oe           <= 1'b0;
        end else begin
            data_enable_delay   <= {data_enable_delay[0], data_enable_shift[0]};
            strobe_enable_delay <= {strobe_enable_delay[0], strobe_enable_shift[0]};
            tx_oe               <= data_enable_shift[0] | (|data_enable_delay);
            tx_dqs_oe           <= strobe_enable_shift[0] | (|strobe_enable_delay);
        end
    end

endmodule
