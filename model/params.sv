// ============================================================================
// params.sv   model parameters read from a block-run file
// ============================================================================
// Names and units are those of the parameter file. A missing file, a
// missing, repeated or unknown name and a value that is not a number all
// stop the run, because a default would hide a block run that did not write
// its figure.
`timescale 1ps/1fs

package duffel_params;

  localparam int PULSE_MAX = 65536;

  // ----------------------------------------------------------------------------
  // Parameters
  // ----------------------------------------------------------------------------
  real ui_ps;
  real pi_phase_ps [0:63];
  int  pi_update_edges;
  real clkbuf_duty_pct;
  real clkbuf_delay_ps;
  real clock_jitter_rms_ps;
  real slicer_offset_mv;
  real slicer_delay_ps;
  real slicer_aperture_ps;
  real slicer_resolve_ps;
  real level_zero_mv;
  real pulse_step_ps;
  int  pulse_count;
  real pulse_mv [0:PULSE_MAX-1];
  real strobe_open_delay_ps;
  real strobe_low_min_ps;
  real rclk_delay_ps;
  real pad_cap_ff;

  string params_path;
  bit    loaded = 0;

  // ----------------------------------------------------------------------------
  // Reading
  // ----------------------------------------------------------------------------
  localparam int SCALARS = 16;

  bit seen_scalar [0:SCALARS-1];
  bit seen_phase  [0:63];
  bit seen_pulse  [0:PULSE_MAX-1];

  function automatic int scalar_index(input string name);
    if (name == "ui_ps")                return 0;
    if (name == "pi_update_edges")      return 1;
    if (name == "clkbuf_duty_pct")      return 2;
    if (name == "clkbuf_delay_ps")      return 3;
    if (name == "clock_jitter_rms_ps")  return 4;
    if (name == "slicer_offset_mv")     return 5;
    if (name == "slicer_delay_ps")      return 6;
    if (name == "slicer_aperture_ps")   return 7;
    if (name == "slicer_resolve_ps")    return 8;
    if (name == "level_zero_mv")        return 9;
    if (name == "pulse_step_ps")        return 10;
    if (name == "pulse_count")          return 11;
    if (name == "strobe_open_delay_ps") return 12;
    if (name == "strobe_low_min_ps")    return 13;
    if (name == "rclk_delay_ps")        return 14;
    if (name == "pad_cap_ff")           return 15;
    return -1;
  endfunction

  function automatic string scalar_name(input int index);
    string names [0:SCALARS-1];
    names = '{"ui_ps", "pi_update_edges", "clkbuf_duty_pct", "clkbuf_delay_ps",
              "clock_jitter_rms_ps", "slicer_offset_mv", "slicer_delay_ps",
              "slicer_aperture_ps", "slicer_resolve_ps", "level_zero_mv",
              "pulse_step_ps", "pulse_count", "strobe_open_delay_ps",
              "strobe_low_min_ps", "rclk_delay_ps", "pad_cap_ff"};
    return names[index];
  endfunction

  function automatic int whole(input string name, input real value);
    if (value != $rtoi(value) || value < 0)
      $fatal(1, "params: %s = %g is not a whole number", name, value);
    return $rtoi(value);
  endfunction

  task automatic set_scalar(input int index, input string name, input real value);
    case (index)
      0:  ui_ps                = value;
      1:  pi_update_edges      = whole(name, value);
      2:  clkbuf_duty_pct      = value;
      3:  clkbuf_delay_ps      = value;
      4:  clock_jitter_rms_ps  = value;
      5:  slicer_offset_mv     = value;
      6:  slicer_delay_ps      = value;
      7:  slicer_aperture_ps   = value;
      8:  slicer_resolve_ps    = value;
      9:  level_zero_mv        = value;
      10: pulse_step_ps        = value;
      11: pulse_count          = whole(name, value);
      12: strobe_open_delay_ps = value;
      13: strobe_low_min_ps    = value;
      14: rclk_delay_ps        = value;
      15: pad_cap_ff           = value;
    endcase
  endtask

  task automatic load_params();
    int    file, count, index, line_number;
    string line, name, rest;
    real   value;

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "params: no +params=PATH given");
    file = $fopen(params_path, "r");
    if (file == 0)
      $fatal(1, "params: cannot open %s", params_path);

    // name value pairs
    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      count = $sscanf(line, "%s", name);
      if (count < 1 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count != 2)
        $fatal(1, "params: %s line %0d is not 'name value': %s", params_path, line_number, line);

      if ($sscanf(name, "pi_phase_ps_%d", index) == 1) begin
        if (index < 0 || index > 63 || name != $sformatf("pi_phase_ps_%0d", index))
          $fatal(1, "params: unknown parameter %s", name);
        if (seen_phase[index]) $fatal(1, "params: %s given twice", name);
        seen_phase[index]  = 1;
        pi_phase_ps[index] = value;
      end else if ($sscanf(name, "pulse_mv_%d", index) == 1) begin
        if (index < 0 || index >= PULSE_MAX || name != $sformatf("pulse_mv_%0d", index))
          $fatal(1, "params: unknown parameter %s (at most %0d pulse samples)", name, PULSE_MAX);
        if (seen_pulse[index]) $fatal(1, "params: %s given twice", name);
        seen_pulse[index] = 1;
        pulse_mv[index]   = value;
      end else begin
        index = scalar_index(name);
        if (index < 0) $fatal(1, "params: unknown parameter %s", name);
        if (seen_scalar[index]) $fatal(1, "params: %s given twice", name);
        seen_scalar[index] = 1;
        set_scalar(index, name, value);
      end
    end
    $fclose(file);

    // completeness
    for (index = 0; index < SCALARS; index++)
      if (!seen_scalar[index]) $fatal(1, "params: %s missing from %s", scalar_name(index), params_path);
    for (index = 0; index < 64; index++)
      if (!seen_phase[index]) $fatal(1, "params: pi_phase_ps_%0d missing from %s", index, params_path);
    if (pulse_count < 2 || pulse_count > PULSE_MAX)
      $fatal(1, "params: pulse_count %0d outside 2..%0d", pulse_count, PULSE_MAX);
    for (index = 0; index < pulse_count; index++)
      if (!seen_pulse[index]) $fatal(1, "params: pulse_mv_%0d missing from %s", index, params_path);
    for (index = pulse_count; index < PULSE_MAX; index++)
      if (seen_pulse[index]) $fatal(1, "params: pulse_mv_%0d beyond pulse_count", index);

    // ranges the model relies on
    if (ui_ps <= 0 || pulse_step_ps <= 0)
      $fatal(1, "params: ui_ps and pulse_step_ps must be positive");
    if (pi_update_edges < 1)
      $fatal(1, "params: pi_update_edges must be at least 1");
    if (clkbuf_duty_pct <= 0 || clkbuf_duty_pct >= 100)
      $fatal(1, "params: clkbuf_duty_pct %g outside 0..100", clkbuf_duty_pct);
    if (clock_jitter_rms_ps < 0 || slicer_resolve_ps < 0 || slicer_resolve_ps >= 2 * ui_ps)
      $fatal(1, "params: jitter or resolution time out of range");
    for (index = 0; index < 64; index++)
      if (pi_phase_ps[index] < 0 || pi_phase_ps[index] >= 2 * ui_ps)
        $fatal(1, "params: pi_phase_ps_%0d = %g outside one turn", index, pi_phase_ps[index]);

    loaded = 1;
    $display("model: parameters from %s", params_path);
  endtask

endpackage
