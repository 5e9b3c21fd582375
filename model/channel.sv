// ============================================================================
// channel.sv   DRAM data, channel and pad at the slicer input
// ============================================================================
// v(t) = level_zero_mv + sum_k b_k p(t - t_k),   t_k = data_delay_ps + k ui_ps
//
// p is the measured pulse response, linear between samples, rising from
// zero one step before the first sample and falling to zero one step after
// the last. b_k is the DRAM's bit k: the burst pattern inside a read
// burst, 1 elsewhere (an undriven DQ is pulled to VDDQ by the ODT). While
// the slice drives DQ itself the slicers see its own bits at the near end,
// at the read levels.
//
// Inside a burst, away from its ends, the sum is periodic in the pattern, so
// it is tabulated once on the pulse grid and interpolated; the table equals
// the sum exactly because the bit grid falls on the pulse grid. Near the
// ends of a burst the sum is taken bit by bit.
`timescale 1ps/1fs

package duffel_stimulus;
  localparam int PATTERN_PRBS7  = 0;
  localparam int PATTERN_PRBS15 = 1;
  localparam int PATTERN_1100   = 2;
  localparam int PATTERN_HIGH   = 3;
  localparam int PATTERN_LOW    = 4;
  localparam int PATTERNS       = 5;
endpackage

module channel_pad (
    input  logic TX_DOUT,
    input  logic TX_OE
);
  import duffel_params::*;
  import duffel_stimulus::*;

  localparam int BURSTS     = 8;
  localparam int TABLE_MAX  = 131072;

  // ----------------------------------------------------------------------------
  // Pulse on a grid that divides the UI
  // ----------------------------------------------------------------------------
  int  steps_per_ui;
  real grid_step_ps;
  int  grid_count;
  real pulse_grid_mv [0:PULSE_MAX-1];
  int  span_bits;

  function automatic int floor_int(input real x);
    int i;
    i = $rtoi(x);
    if (i > x) i = i - 1;
    return i;
  endfunction

  function automatic int wrap_index(input int n, input int length);
    n = n % length;
    return (n < 0) ? n + length : n;
  endfunction

  function automatic real measured_pulse(input real time_ps);
    real x;
    int  n;
    x = time_ps / pulse_step_ps;
    n = floor_int(x);
    if (n < 0 || n >= pulse_count) return 0.0;
    if (n == pulse_count - 1) return pulse_mv[n] * (1.0 - (x - n));
    return pulse_mv[n] + (x - n) * (pulse_mv[n + 1] - pulse_mv[n]);
  endfunction

  function automatic real pulse_at(input real time_ps);
    real x;
    int  n;
    x = time_ps / grid_step_ps;
    n = floor_int(x);
    if (n < -1 || n >= grid_count) return 0.0;
    if (n == -1) return pulse_grid_mv[0] * (x + 1.0);
    if (n == grid_count - 1) return pulse_grid_mv[n] * (1.0 - (x - n));
    return pulse_grid_mv[n] + (x - n) * (pulse_grid_mv[n + 1] - pulse_grid_mv[n]);
  endfunction

  // ----------------------------------------------------------------------------
  // DRAM patterns
  // ----------------------------------------------------------------------------
  bit prbs7_bits  [0:126];
  bit prbs15_bits [0:32766];

  // Fibonacci registers with stage 1 newest, as the lane's stimulus: PRBS-7
  // from 0x7F with b[n] = b[n-6] ^ b[n-7], PRBS-15 from 0x7FFF with taps 15, 14.
  task automatic make_prbs();
    int state, n, bit_new;
    state = 'h7F;
    for (n = 0; n < 127; n++) begin
      bit_new = ((state >> 6) ^ (state >> 5)) & 1;
      state = ((state << 1) | bit_new) & 'h7F;
      prbs7_bits[n] = bit_new;
    end
    state = 'h7FFF;
    for (n = 0; n < 32767; n++) begin
      bit_new = ((state >> 14) ^ (state >> 13)) & 1;
      state = ((state << 1) | bit_new) & 'h7FFF;
      prbs15_bits[n] = bit_new;
    end
  endtask

  function automatic int pattern_period(input int pattern);
    case (pattern)
      PATTERN_PRBS7:  return 127;
      PATTERN_PRBS15: return 32767;
      PATTERN_1100:   return 4;
      default:        return 1;
    endcase
  endfunction

  function automatic bit pattern_bit(input int pattern, input int index);
    case (pattern)
      PATTERN_PRBS7:  return prbs7_bits[wrap_index(index, 127)];
      PATTERN_PRBS15: return prbs15_bits[wrap_index(index, 32767)];
      PATTERN_1100:   return wrap_index(index, 4) < 2;
      PATTERN_LOW:    return 0;
      default:        return 1;
    endcase
  endfunction

  // ----------------------------------------------------------------------------
  // Read bursts on DQ
  // ----------------------------------------------------------------------------
  real data_delay_ps = 0.0;
  int  burst_first   [0:BURSTS-1];
  int  burst_end     [0:BURSTS-1];
  int  burst_pattern [0:BURSTS-1];
  int  bursts_made = 0;

  // The pattern fills bits FIRST to END - 1 of the grid.
  task automatic add_burst(input int first, input int stop, input int pattern);
    int slot;
    slot = bursts_made % BURSTS;
    burst_first[slot]   = first;
    burst_end[slot]     = stop;
    burst_pattern[slot] = pattern;
    bursts_made++;
    forget_steady();
  endtask

  task automatic clear_bursts();
    bursts_made = 0;
    forget_steady();
  endtask

  task automatic set_data_delay(input real delay_ps);
    data_delay_ps = delay_ps;
    forget_steady();
  endtask

  function automatic bit dram_bit(input int k);
    int slot;
    for (slot = 0; slot < BURSTS && slot < bursts_made; slot++)
      if (k >= burst_first[slot] && k < burst_end[slot])
        return pattern_bit(burst_pattern[slot], k - burst_first[slot]);
    return 1;
  endfunction

  // ----------------------------------------------------------------------------
  // Periodic tables
  // ----------------------------------------------------------------------------
  // Each table holds one period on the pulse grid and repeats its first
  // entry at the end, so that interpolation never wraps.
  real table_mv     [0:TABLE_MAX-1];
  int  table_offset [0:PATTERNS-1];
  int  table_length [0:PATTERNS-1];
  real one_level_mv;

  task automatic build_tables();
    int  pattern, period, offset, n, m, j, sample;
    real sum;

    offset = 0;
    for (pattern = 0; pattern < PATTERNS; pattern++) begin
      period = pattern_period(pattern);
      table_offset[pattern] = -1;
      table_length[pattern] = period * steps_per_ui;
      if (offset + table_length[pattern] + 1 > TABLE_MAX) continue;
      table_offset[pattern] = offset;
      for (n = 0; n < table_length[pattern]; n++) begin
        j = n / steps_per_ui;
        sum = level_zero_mv;
        for (m = 0; m < span_bits; m++) begin
          sample = n % steps_per_ui + m * steps_per_ui;
          if (sample >= grid_count) break;
          if (pattern_bit(pattern, j - m)) sum += pulse_grid_mv[sample];
        end
        table_mv[offset + n] = sum;
      end
      table_mv[offset + table_length[pattern]] = table_mv[offset];
      offset += table_length[pattern] + 1;
    end

    sum = 0.0;
    for (n = 0; n < steps_per_ui; n++) sum += table_mv[table_offset[PATTERN_HIGH] + n];
    one_level_mv = sum / steps_per_ui;
  endtask

  // ----------------------------------------------------------------------------
  // Signal at the slicer input
  // ----------------------------------------------------------------------------
  // The span of steady bits around the last sample is kept, so that the
  // samples inside it cost one table read each.
  real    noise_rms_mv = 0.0;
  integer noise_seed   = 1;
  real    steady_from_ps = 0.0, steady_to_ps = 0.0, steady_origin_ps = 0.0;
  int     steady_offset = 0, steady_length = 1;
  real    inverse_step;

  task automatic forget_steady();
    steady_to_ps = -1.0e12;
  endtask

  function automatic real bit_time(input int k);
    return data_delay_ps + k * ui_ps;
  endfunction

  // Finds the bits that reach time T. When one pattern fills the whole
  // pulse span, the times over which it keeps doing so are cached, and the
  // table gives the sum there.
  function automatic real dram_mv_slow(input real t);
    int  k_new, k_old, k, slot, region, crossed, previous_end, next_first, pattern;
    real sum;

    // the next bit is already in its first step
    k_new = floor_int((t - data_delay_ps) / ui_ps) + 1;
    k_old = k_new - span_bits + 1;

    region = -1;
    crossed = 0;
    previous_end = -1000000000;
    next_first = 1000000000;
    for (slot = 0; slot < BURSTS && slot < bursts_made; slot++) begin
      if (burst_end[slot] <= k_old && burst_end[slot] > previous_end) previous_end = burst_end[slot];
      if (burst_first[slot] > k_new && burst_first[slot] < next_first) next_first = burst_first[slot];
      if (k_new < burst_first[slot] || k_old >= burst_end[slot]) continue;
      if (k_old >= burst_first[slot] && k_new < burst_end[slot] && region < 0) region = slot;
      else crossed = 1;
    end

    if (!crossed) begin
      pattern = (region < 0) ? PATTERN_HIGH : burst_pattern[region];
      if (table_offset[pattern] >= 0) begin
        if (region < 0) begin
          if (previous_end < k_old - span_bits) previous_end = k_old - span_bits;
          steady_origin_ps = bit_time(previous_end);
          steady_from_ps   = bit_time(previous_end + span_bits - 2);
          steady_to_ps     = bit_time(next_first - 1);
        end else begin
          steady_origin_ps = bit_time(burst_first[region]);
          steady_from_ps   = bit_time(burst_first[region] + span_bits - 2);
          steady_to_ps     = bit_time(burst_end[region] - 1);
        end
        steady_offset = table_offset[pattern];
        steady_length = table_length[pattern];
        if (t >= steady_from_ps && t < steady_to_ps) return dram_mv(t);
        steady_to_ps = -1.0e12;
      end
    end

    sum = level_zero_mv;
    for (k = k_old; k <= k_new; k++)
      if (dram_bit(k)) sum += pulse_at(t - bit_time(k));
    return sum;
  endfunction

  // The steady case is kept static and small: it runs at every sample.
  real steady_x;
  int  steady_n;

  function real dram_mv(input real t);
    if (t < steady_from_ps || t >= steady_to_ps) return dram_mv_slow(t);
    steady_x = (t - steady_origin_ps) * inverse_step;
    steady_n = $rtoi(steady_x);
    steady_x = steady_x - steady_n;
    steady_n = steady_offset + steady_n % steady_length;
    return table_mv[steady_n] + steady_x * (table_mv[steady_n + 1] - table_mv[steady_n]);
  endfunction

  function real v_mv(input real t);
    if (noise_rms_mv > 0)
      return (TX_OE ? (TX_DOUT ? one_level_mv : level_zero_mv) : dram_mv(t))
             + $dist_normal(noise_seed, 0, $rtoi(noise_rms_mv * 1000.0)) / 1000.0;
    if (TX_OE) return TX_DOUT ? one_level_mv : level_zero_mv;
    return dram_mv(t);
  endfunction

  // ----------------------------------------------------------------------------
  // Eye of PRBS-7
  // ----------------------------------------------------------------------------
  // The fold and the opening follow the lane's eye measure: the fold is
  // centred on the widest gap between threshold crossings, each UI is
  // classed by its value there, and the centre is the middle of the widest
  // span where every 1 is above and every 0 below zero.
  real eye_height_mv, eye_width_ui, eye_centre_ps;
  bit  eye_open;
  bit  ready = 0;

  task automatic measure_eye();
    real crossing [0:255];
    real upper [0:PULSE_MAX], lower [0:PULSE_MAX], margin [0:PULSE_MAX];
    real a, b, phase, widest, gap, origin, value, left, right, best;
    int  base, length, points, n, count, i, j, u, first, start, run_first, run_last;
    int  best_first, best_last;
    bit  one;

    base   = table_offset[PATTERN_PRBS7];
    length = table_length[PATTERN_PRBS7];
    points = steps_per_ui;

    // threshold crossings, folded
    count = 0;
    for (n = 0; n < length; n++) begin
      a = table_mv[base + n];
      b = table_mv[base + n + 1];
      if ((a >= 0) != (b >= 0) && count < 256) begin
        phase = (n + a / (a - b)) * grid_step_ps;
        crossing[count] = phase - ui_ps * floor_int(phase / ui_ps);
        count++;
      end
    end
    if (count < 2) $fatal(1, "channel: PRBS-7 never crosses zero at the slicer input");
    for (i = 1; i < count; i++)
      for (j = i; j > 0 && crossing[j - 1] > crossing[j]; j--) begin
        a = crossing[j]; crossing[j] = crossing[j - 1]; crossing[j - 1] = a;
      end

    // fold origin opposite the widest gap, on the grid
    widest = -1.0;
    origin = 0.0;
    for (i = 0; i < count; i++) begin
      gap = (i + 1 < count) ? crossing[i + 1] - crossing[i] : crossing[0] + ui_ps - crossing[i];
      if (gap > widest) begin
        widest = gap;
        origin = crossing[i] + gap / 2 - ui_ps / 2;
      end
    end
    first = wrap_index(floor_int(origin / grid_step_ps + 0.5), length);

    // lowest one and highest zero at each phase
    for (i = 0; i <= points; i++) begin
      upper[i] = 1.0e9;
      lower[i] = -1.0e9;
    end
    for (u = 0; u < 127; u++) begin
      start = first + u * points;
      one = table_mv[base + (start + points / 2) % length] >= 0;
      for (i = 0; i <= points; i++) begin
        value = table_mv[base + (start + i) % length];
        if (one && value < upper[i]) upper[i] = value;
        if (!one && value > lower[i]) lower[i] = value;
      end
    end

    // widest open span
    eye_height_mv = -1.0e9;
    best = -1.0;
    best_first = -1;
    best_last = -1;
    run_first = -1;
    j = 0;
    for (i = 0; i <= points; i++) begin
      if (upper[i] - lower[i] > eye_height_mv) begin
        eye_height_mv = upper[i] - lower[i];
        j = i;
      end
      margin[i] = ((upper[i] < -lower[i]) ? upper[i] : -lower[i]) - 1.0e-6;
      if (margin[i] > 0) begin
        if (run_first < 0) run_first = i;
        run_last = i;
        if (run_last - run_first > best) begin
          best = run_last - run_first;
          best_first = run_first;
          best_last = run_last;
        end
      end else begin
        run_first = -1;
      end
    end

    eye_open = best_first >= 0;
    if (eye_open) begin
      left = best_first;
      if (best_first > 0)
        left = best_first - 1 + (-margin[best_first - 1]) / (margin[best_first] - margin[best_first - 1]);
      right = best_last;
      if (best_last < points)
        right = best_last + margin[best_last] / (margin[best_last] - margin[best_last + 1]);
      eye_width_ui = (right - left) / points;
      phase = (first + (left + right) / 2) * grid_step_ps;
    end else begin
      eye_width_ui = 0.0;
      phase = (first + j) * grid_step_ps;
    end
    eye_centre_ps = phase - ui_ps * floor_int(phase / ui_ps);
  endtask

  // ----------------------------------------------------------------------------
  // Set-up
  // ----------------------------------------------------------------------------
  // A pulse step that does not divide the UI is resampled onto the nearest
  // grid that does, linearly, so that the tables stay exact.
  initial begin
    int n, base;
    wait (duffel_params::loaded);
    if ($value$plusargs("seed=%d", base)) noise_seed = 7 + 64 * base;
    steps_per_ui = $rtoi(ui_ps / pulse_step_ps + 0.5);
    if (steps_per_ui < 1) steps_per_ui = 1;
    grid_step_ps = ui_ps / steps_per_ui;
    grid_count = $rtoi((pulse_count - 1) * pulse_step_ps / grid_step_ps) + 1;
    if (grid_count > PULSE_MAX) $fatal(1, "channel: resampled pulse longer than %0d samples", PULSE_MAX);
    for (n = 0; n < grid_count; n++) pulse_grid_mv[n] = measured_pulse(n * grid_step_ps);
    span_bits = $rtoi(grid_count * grid_step_ps / ui_ps) + 2;

    inverse_step = 1.0 / grid_step_ps;
    forget_steady();
    make_prbs();
    build_tables();
    if (table_offset[PATTERN_PRBS7] < 0 || table_offset[PATTERN_HIGH] < 0)
      $fatal(1, "channel: pulse too long for the pattern tables");
    measure_eye();
    $display("model: PRBS-7 eye at the slicer input %.1f mV high, %.3f UI wide, centre %.1f ps into the UI%s",
             eye_height_mv, eye_width_ui, eye_centre_ps, eye_open ? "" : " (closed)");
    ready = 1;
  end

endmodule
