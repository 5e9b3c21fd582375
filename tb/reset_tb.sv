// ============================================================================
// reset_tb.sv   unknown outputs of duffel_logic after reset
// ============================================================================
`timescale 1ps/1fs

module reset_tb;

    logic        WCLK = 1'b1;
    logic        TCLK = 1'b1;
    logic        RST_N = 1'b1;
    logic        RCLK;
    logic [7:0]  RX_DATA;
    logic [7:0]  RX_EDGE;
    logic        GATE_OPEN;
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
    logic        REG_WE;
    logic [3:0]  REG_ADDR;
    logic [15:0] REG_WDATA;
    logic [15:0] REG_RDATA;

    duffel_logic dut (.*);

    always #8000 WCLK = !WCLK;
    always #1000 TCLK = !TCLK;

    // ------------------------------------------------------------------------
    // Output bits that are X or Z
    // ------------------------------------------------------------------------
    logic [54:0] outputs;
    int          unknown = 0;

    assign outputs = {CODE_DATA, CODE_EDGE, GATE_EN, TX_DATA, TX_DQS, TX_DQS_B, TX_OE, TX_DQS_OE,
                      DRV_CODE, ODT_CODE, REG_RDATA};

    task automatic count_unknown();
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                unknown++;
    endtask

    // ------------------------------------------------------------------------
    // Every input held at one level, RCLK and GATE_OPEN idle
    // ------------------------------------------------------------------------
    task automatic reset_case(input logic level);
        RCLK      = level;
        GATE_OPEN = level;
        RX_DATA   = {8{level}};
        RX_EDGE   = {8{level}};
        REG_WE    = level;
        REG_ADDR  = {4{level}};
        REG_WDATA = {16{level}};
        #3000;
        RST_N = 1'b0;
        repeat (3) @(posedge WCLK);
        #3000;
        RST_N = 1'b1;
        repeat (6) @(posedge WCLK);
        #3000;
        count_unknown();

        // Every register address, no write
        REG_WE = 1'b0;
        for (int address = 0; address < 16; address++) begin
            REG_ADDR = 4'(address);
            #1000;
            count_unknown();
        end
    endtask

    initial begin
        reset_case(1'b0);
        reset_case(1'b1);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
