// ============================================================================
// dram_strobe.sv   DRAM read strobe at the slice's gate
// ============================================================================
// For a read burst of bits FIRST to FIRST + N - 1 the DRAM drives DQS low
// from bit FIRST - 2 (preamble), high in the even bits and low in the odd
// ones, low through one UI of postamble, and then leaves it undriven, which
// the receiver reads as high. A burst that follows at once keeps DQS low
// from the postamble into its preamble. Every edge reaches the gate
// flight_ps after the DRAM, the time at which the pulse response first
// reaches half its peak.
`timescale 1ps/1fs

module dram_strobe (
    output logic DQS
);
  import duffel_params::*;

  real flight_ps;
  int  following_first = -1;

  initial begin
    int  n;
    real peak;
    DQS = 1;
    wait (duffel_params::loaded);
    peak = pulse_mv[0];
    for (n = 1; n < pulse_count; n++) if (pulse_mv[n] > peak) peak = pulse_mv[n];
    for (n = 0; n < pulse_count && pulse_mv[n] < peak / 2; n++);
    flight_ps = n * pulse_step_ps;
  end

  function automatic real bit_time(input real data_delay_ps, input int k);
    return data_delay_ps + k * ui_ps + flight_ps;
  endfunction

  task automatic burst(input real data_delay_ps, input int first, input int count);
    int k;
    #(bit_time(data_delay_ps, first - 2) - $realtime);
    DQS = 0;
    for (k = first; k < first + count; k++) begin
      #(bit_time(data_delay_ps, k) - $realtime);
      DQS = ((k - first) % 2 == 0);
    end
    #(bit_time(data_delay_ps, first + count) - $realtime);
    DQS = 0;
    #(bit_time(data_delay_ps, first + count + 1) - $realtime);
    if (following_first != first + count + 2) DQS = 1;
  endtask

endmodule
