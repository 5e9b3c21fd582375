// ============================================================================
// pi_clock.sv   phase interpolator and clock buffer
// ============================================================================
// CK rises at n T + pi_phase_ps[c] and falls (CKB rises) clkbuf_duty_pct of
// T later, T = 2 ui_ps. A new code c' is taken once pi_update_edges
// successive rising edges have seen it on CODE, and the next rise moves by
// pi_phase_ps[c'] - pi_phase_ps[c], wrapped into half a turn. APPLIED
// changes with that next rise.
`timescale 1ps/1fs

module pi_clock (
    input  logic [5:0] CODE,
    output logic       CK,
    output logic       CKB,
    output logic [5:0] APPLIED
);
  import duffel_params::*;

  int  applied, placed, pending, sightings, seen;
  real period_ps, rise_ps, next_ps;

  initial begin
    CK  = 0;
    CKB = 1;
    wait (duffel_params::loaded);
    period_ps = 2 * ui_ps;
    applied   = $isunknown(CODE) ? 0 : int'(CODE);
    pending   = applied;
    sightings = 0;
    placed    = applied;
    rise_ps   = pi_phase_ps[applied];
    APPLIED   = applied;

    forever begin
      // APPLIED names the code that placed this edge. The edge that takes
      // a new code still sits at the old one, so it changes a rise later.
      #(rise_ps - $realtime);
      APPLIED = placed;
      CK  = 1;
      CKB = 0;

      // code update on the output's own edges
      seen = int'(CODE);
      if (seen == applied) begin
        sightings = 0;
      end else if (!$isunknown(CODE)) begin
        sightings = (seen == pending) ? sightings + 1 : 1;
        pending = seen;
        if (sightings >= pi_update_edges) begin
          applied   = pending;
          sightings = 0;
        end
      end

      // next rise at the applied code's phase, nearest one period on
      next_ps = rise_ps + period_ps - pi_phase_ps[applied];
      next_ps = pi_phase_ps[applied] + period_ps * $floor(next_ps / period_ps + 0.5);

      // A step of nearly half a turn back (the code set at reset) would put
      // the next rise before this fall, and a negative delay stops the
      // clock, so such a rise moves one period on.
      if (next_ps <= rise_ps + clkbuf_duty_pct * 0.01 * period_ps)
        next_ps = next_ps + period_ps;

      #(rise_ps + clkbuf_duty_pct * 0.01 * period_ps - $realtime);
      CK  = 0;
      CKB = 1;
      rise_ps = next_ps;
      placed  = applied;
    end
  end

endmodule
