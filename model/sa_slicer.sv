// ============================================================================
// sa_slicer.sv   StrongARM slicer sampling the pad against VREF
// ============================================================================
// Q = v(t_s) > slicer_offset_mv,  t_s = clock rise + slicer_delay_ps + j,
// j Gaussian with clock_jitter_rms_ps. Q settles slicer_resolve_ps after the
// clock edge. The aperture is booked in the timing budget and is not
// applied to the samples.
`timescale 1ps/1fs

module sa_slicer #(
    parameter int SEED = 1
) (
    input  logic CLK,
    output logic Q
);
  import duffel_params::*;

  localparam int JITTER_DRAWS = 4096;

  integer      seed;
  real         delay_ps;
  bit          decision;
  real         jitter_ps [0:JITTER_DRAWS-1];
  logic [31:0] draw;

  initial begin
    int base;
    Q = 0;
    seed = SEED;
    if ($value$plusargs("seed=%d", base)) seed = SEED + 64 * base;
  end

  // The jitter is drawn from a seeded table of Gaussian samples, addressed
  // by a linear congruential sequence, because a call of the normal
  // distribution per sample costs as much as the rest of the slicer.
  initial begin
    int jitter_fs;
    wait (duffel_params::loaded);
    jitter_fs = $rtoi(clock_jitter_rms_ps * 1000.0);
    for (int n = 0; n < JITTER_DRAWS; n++) jitter_ps[n] = $dist_normal(seed, 0, jitter_fs) * 1.0e-3;
    draw = seed;
    if (slicer_delay_ps + 6 * clock_jitter_rms_ps > slicer_resolve_ps)
      $fatal(1, "sa_slicer: the sampling instant must precede the settled output");
  end

  // The pad node is the one instance named pad in the slice above. An
  // instant before the clock edge is computed at the edge from the DRAM's
  // past bits; the slice's own write drive is then taken as it is at the edge.
  always @(posedge CLK) begin
    draw = draw * 32'd69069 + 32'd1;
    delay_ps = slicer_delay_ps + jitter_ps[draw[31:20]];
    if (delay_ps > 0) begin
      #(delay_ps) decision = pad.v_mv($realtime) > slicer_offset_mv;
      Q <= #(slicer_resolve_ps - delay_ps) decision;
    end else begin
      decision = pad.v_mv($realtime + delay_ps) > slicer_offset_mv;
      Q <= #(slicer_resolve_ps) decision;
    end
  end

endmodule
