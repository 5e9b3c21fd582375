// ============================================================================
// tx_gearbox_match_tb.sv   tx_gearbox against its previous version
// ============================================================================
`timescale 1ps/1fs

module tx_gearbox_match_tb;

    logic        wclk    = 1'b0;
    logic        tclk    = 1'b0;
    logic        rst_w_n = 1'b0;
    logic        rst_t_n = 1'b0;
    logic [1:0]  slot      = 2'd0;
    logic [31:0] slot_data = 32'd0;
    logic [3:0]  data_now, data_before, strobe_now, strobe_before;
    logic [3:0]  strobe_b_now, strobe_b_before;
    logic        oe_now, oe_before, strobe_oe_now, strobe_oe_before;
    integer      cycle = 0;
    integer      compared = 0;
    integer      mismatches = 0;

    always #1000 tclk = ~tclk;
    always #8000 wclk = ~wclk;

    tx_gearbox u_now (
        .wclk, .rst_w_n, .slot, .slot_data, .tclk, .rst_t_n,
        .tx_data(data_now), .tx_dqs(strobe_now), .tx_dqs_b(strobe_b_now), .tx_oe(oe_now),
        .tx_dqs_oe(strobe_oe_now));

    tx_gearbox_reference u_before (
        .wclk, .rst_w_n, .slot, .slot_data, .tclk, .rst_t_n,
        .tx_data(data_before), .tx_dqs(strobe_before), .tx_dqs_b(strobe_b_before), .tx_oe(oe_before),
        .tx_dqs_oe(strobe_oe_before));

    // random slots and words from the first word after reset
    always @(posedge wclk) begin
        slot      <= #100 2'($urandom);
        slot_data <= #100 $urandom;
    end

    // reset released at TCLK cycle 40, asserted again from 3000 to 3013
    always @(posedge tclk) begin
        cycle <= cycle + 1;
        if (cycle == 40 || cycle == 3013) begin
            rst_w_n <= #300 1'b1;
            rst_t_n <= #300 1'b1;
        end
        if (cycle == 3000) begin
            rst_w_n <= #300 1'b0;
            rst_t_n <= #300 1'b0;
        end
        #500;
        if (rst_t_n && cycle > 42) begin
            compared = compared + 1;
            if ({data_now, strobe_now, strobe_b_now, oe_now, strobe_oe_now}
                    !== {data_before, strobe_before, strobe_b_before, oe_before, strobe_oe_before})
                mismatches = mismatches + 1;
        end
        if (cycle == 6000) begin
            $display("compared = %0d", compared);
            $display("mismatches = %0d", mismatches);
            $finish;
        end
    end

endmodule
