// ============================================================================
// regs.sv   control and status registers on WCLK
// ============================================================================
`timescale 1ps/1fs

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        train,
    output logic        stop,
    output logic        write_start,
    output logic        error_clear,
    output logic        read_enable,
    output logic [1:0]  write_source,
    output logic        check_long,
    output logic [7:0]  write_length,
    output logic [3:0]  write_guard,
    output logic [15:0] pattern,
    output logic [5:0]  start_code,
    output logic [3:0]  kp_shift,
    output logic [3:0]  ki_shift,
    output logic [7:0]  decimation,
    output logic [1:0]  vote_words,
    output logic [6:0]  drv_code,
    output logic [4:0]  odt_code,
    output logic [15:0] gate_timeout,

    input  logic [2:0]  state,
    input  logic        locked,
    input  logic [1:0]  fail_cause,
    input  logic        gate_enable,
    input  logic        gate_open_sync,
    input  logic        write_busy,
    input  logic [5:0]  code_data,
    input  logic [5:0]  result,
    input  logic [15:0] error_count,
    input  logic [7:0]  lock_time,
    input  logic [15:0] accumulator,
    input  logic [15:0] integral
);

    localparam logic [3:0] AddrCtrl     = 4'h0;
    localparam logic [3:0] AddrWrite    = 4'h1;
    localparam logic [3:0] AddrPattern  = 4'h2;
    localparam logic [3:0] AddrStart    = 4'h3;
    localparam logic [3:0] AddrLoop     = 4'h4;
    localparam logic [3:0] AddrSearch   = 4'h5;
    localparam logic [3:0] AddrDrive    = 4'h6;
    localparam logic [3:0] AddrGate     = 4'h7;
    localparam logic [3:0] AddrStatus   = 4'h8;
    localparam logic [3:0] AddrCode     = 4'h9;
    localparam logic [3:0] AddrErrors   = 4'hA;
    localparam logic [3:0] AddrLockTime = 4'hB;
    localparam logic [3:0] AddrAccum    = 4'hC;
    localparam logic [3:0] AddrIntegral = 4'hD;

    localparam logic [2:0] StateFail    = 3'd6;

    // ------------------------------------------------------------------------
    // Pulses
    // ------------------------------------------------------------------------
    logic ctrl_write;

    assign ctrl_write  = reg_we && (reg_addr == AddrCtrl);
    assign train       = ctrl_write && reg_wdata[0];
    assign write_start = ctrl_write && reg_wdata[2];
    assign stop        = ctrl_write && reg_wdata[3];
    assign error_clear = (ctrl_write && reg_wdata[4]) || (reg_we && reg_addr == AddrErrors);

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_enable  <= 1'b0;
            write_source <= 2'd0;
            check_long   <= 1'b0;
            write_length <= 8'd16;
            write_guard  <= 4'd4;
            pattern      <= 16'h00FF;
            start_code   <= 6'd0;
            kp_shift     <= 4'd9;
            ki_shift     <= 4'd2;
            decimation   <= 8'd8;
            vote_words   <= 2'd0;
            drv_code     <= 7'b0111111;
            odt_code     <= 5'b01111;
            gate_timeout <= 16'd256;
        end else if (reg_we) begin
            case (reg_addr)
                AddrCtrl: begin
                    read_enable  <= reg_wdata[1];
                    write_source <= reg_wdata[6:5];
                    check_long   <= reg_wdata[7];
                end
                AddrWrite: begin
                    write_length <= reg_wdata[7:0];
                    write_guard  <= reg_wdata[11:8];
                end
                AddrPattern: pattern <= reg_wdata;
                AddrStart:   start_code <= reg_wdata[5:0];
                AddrLoop: begin
                    kp_shift   <= reg_wdata[3:0];
                    ki_shift   <= reg_wdata[7:4];
                    decimation <= reg_wdata[15:8];
                end
                AddrSearch: vote_words <= reg_wdata[1:0];
                AddrDrive: begin
                    drv_code <= reg_wdata[6:0];
                    odt_code <= reg_wdata[12:8];
                end
                AddrGate: gate_timeout <= reg_wdata;
                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Read
    // ------------------------------------------------------------------------
    logic timeout;

    assign timeout = (fail_cause == 2'd1) || (fail_cause == 2'd3);

    always_comb begin
        case (reg_addr)
            AddrCtrl:     reg_rdata = {8'd0, check_long, write_source, 3'd0, read_enable, 1'b0};
            AddrWrite:    reg_rdata = {4'd0, write_guard, write_length};
            AddrPattern:  reg_rdata = pattern;
            AddrStart:    reg_rdata = {10'd0, start_code};
            AddrLoop:     reg_rdata = {decimation, ki_shift, kp_shift};
            AddrSearch:   reg_rdata = {14'd0, vote_words};
            AddrDrive:    reg_rdata = {3'd0, odt_code, 1'b0, drv_code};
            AddrGate:     reg_rdata = gate_timeout;
            AddrStatus:   reg_rdata = {5'd0, write_busy, gate_open_sync, gate_enable, timeout,
                                       fail_cause, (state == StateFail), locked, state};
            AddrCode:     reg_rdata = {2'd0, result, 2'd0, code_data};
            AddrErrors:   reg_rdata = error_count;
            AddrLockTime: reg_rdata = {8'd0, lock_time};
            AddrAccum:    reg_rdata = accumulator;
            AddrIntegral: reg_rdata = integral;
            default:      reg_rdata = 16'd0;
        endcase
    end

endmodule
