// ============================================================================
// channel_check_tb.sv   pattern tables of the channel against the plain sum
// ============================================================================
`timescale 1ps/1fs

module channel_check_tb;
  import duffel_params::*;
  import duffel_stimulus::*;

  logic dout = 0, oe = 0;
  real  t, table_mv, sum_mv, worst;
  int   k, n, newest;

  channel_pad pad (.TX_DOUT(dout), .TX_OE(oe));

  initial begin
    load_params();
    wait (pad.ready);
    pad.set_data_delay(137.0);
    pad.add_burst(10, 300, PATTERN_PRBS7);
    pad.add_burst(310, 420, PATTERN_1100);
    pad.add_burst(430, 520, PATTERN_PRBS7);

    // idle, burst ends, steady patterns and back-to-back bursts
    worst = 0.0;
    for (n = 0; n < 2500; n++) begin
      t = -3000.0 + n * 107.37;
      table_mv = pad.dram_mv(t);
      newest = $rtoi((t - 137.0 + 1.0e6) / ui_ps) - $rtoi(1.0e6 / ui_ps);
      sum_mv = level_zero_mv;
      for (k = newest - pad.span_bits - 2; k <= newest + 2; k++)
        if (pad.dram_bit(k)) sum_mv += pad.pulse_at(t - 137.0 - k * ui_ps);
      if (table_mv - sum_mv > worst) worst = table_mv - sum_mv;
      if (sum_mv - table_mv > worst) worst = sum_mv - table_mv;
    end
    $display("channel_worst_mv = %.9f", worst);
    $display("one_level_mv = %.3f", pad.one_level_mv);
    $finish;
  end

endmodule
