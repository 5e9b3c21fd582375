// ============================================================================
// demux4.sv   1:4 shift register with parallel load
// ============================================================================
// Each clock shifts D in at the top. With LD high at a clock the four bits,
// oldest in Q[0], load into the output register on that same clock. The
// interpolator code of each sample travels alongside it (CODE_Q, six bits a
// sample, oldest lowest), so that a bench can tell at which code every bit
// of a word was taken.
`timescale 1ps/1fs

module demux4 (
    input  logic        D,
    input  logic        CK,
    input  logic        LD,
    input  logic [5:0]  CODE,
    output logic [3:0]  Q,
    output logic [23:0] CODE_Q
);
  logic [3:0]  shift = 4'b0;
  logic [23:0] code_shift = 24'b0;
  logic [5:0]  code_sampled = 6'd0;

  initial begin
    Q = 4'b0;
    CODE_Q = 24'b0;
  end

  always @(posedge CK) begin
    shift = {D, shift[3:1]};
    code_shift = {code_sampled, code_shift[23:6]};
    code_sampled = CODE;
    if (LD) begin
      Q <= shift;
      CODE_Q <= code_shift;
    end
  end

endmodule
