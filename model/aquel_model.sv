// Real-number model of the AQUEL driver, with its optical power at the segment.
`timescale 1ps / 100fs

module aquel_model #(
  parameter real STEP_PS = 1.0  // fixed step of the two poles
) (
  input  real        vin,    // differential input at the pins, V
  input  logic [4:0] code,   // tail trim code
  output real        vout,   // differential output at the segment, V
  output real        power   // optical power, unit of the parameter p_in
);

  localparam real PI = 3.14159265358979323846;

  // PARAMETERS
  // Typical-corner values from `signoff sim signoff/aquel.toml model --corner tt`.
  real preamp_full_v           = 0.417287269;
  real preamp_curvature_v      = 0.0657847851;
  real preamp_degeneration_v   = 0.136083192;
  real preamp_pole_hz          = 5.8546928e+10;
  real dac_floor_a             = 0.0118612616;
  real dac_unit_a              = 0.00019872876;
  real tail_offset_a           = 0.000183123955;
  real output_res_ohm          = 49.7816417;
  real alpha                   = 0.996920515;
  real output_curvature_v      = 0.0560359084;
  real output_degeneration_ohm = 12.028187;
  real output_pole_hz          = 3.16983781e+10;
  real vpi_v                   = 3.0;   // assumed segment, not a device figure
  real p_in                    = 1.0;

  // PARAMETER FILE
  // Icarus 13 mishandles a case statement on strings, hence the chain.
  task automatic set_parameter(input string name, input real value, input integer line);
    if      (name == "preamp_full_v")           preamp_full_v           = value;
    else if (name == "preamp_curvature_v")      preamp_curvature_v      = value;
    else if (name == "preamp_degeneration_v")   preamp_degeneration_v   = value;
    else if (name == "preamp_pole_hz")          preamp_pole_hz          = value;
    else if (name == "dac_floor_a")             dac_floor_a             = value;
    else if (name == "dac_unit_a")              dac_unit_a              = value;
    else if (name == "tail_offset_a")           tail_offset_a           = value;
    else if (name == "output_res_ohm")          output_res_ohm          = value;
    else if (name == "alpha")                   alpha                   = value;
    else if (name == "output_curvature_v")      output_curvature_v      = value;
    else if (name == "output_degeneration_ohm") output_degeneration_ohm = value;
    else if (name == "output_pole_hz")          output_pole_hz          = value;
    else if (name == "vpi_v")                   vpi_v                   = value;
    else if (name == "p_in")                    p_in                    = value;
    else $fatal(1, "model parameters, line %0d: unknown name %s", line, name);
  endtask

  task automatic read_parameters(input string path);
    integer fd, count, line, hash;
    string text, name, extra;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
    line = 0;
    while ($fgets(text, fd) > 0) begin
      line = line + 1;
      hash = -1;
      for (int k = 0; k < text.len(); k++)
        if (hash < 0 && (text[k] == "#" || text[k] == 8'h0a || text[k] == 8'h0d)) hash = k;
      if (hash >= 0) text = text.substr(0, hash - 1);
      name = "";
      extra = "";
      count = $sscanf(text, "%s %f %s", name, value, extra);
      if (count <= 0 && name == "") continue;
      if (count != 2) $fatal(1, "model parameters, line %0d: cannot read '%s'", line, text);
      set_parameter(name, value, line);
    end
    $fclose(fd);
    if (line == 0) $fatal(1, "model parameters: %s is empty", path);
    if (!(preamp_full_v > 0 && preamp_curvature_v > 0 && preamp_degeneration_v >= 0
          && preamp_pole_hz > 0 && dac_floor_a >= 0 && dac_unit_a >= 0 && output_res_ohm > 0
          && alpha > 0 && output_curvature_v > 0 && output_degeneration_ohm >= 0
          && output_pole_hz > 0 && vpi_v > 0 && p_in > 0))
      $fatal(1, "model parameters: a value in %s is out of range", path);
  endtask

  // EQUATIONS
  // Degenerated pair: v = curvature * atanh(s) + degeneration * s, solved for the steered share s.
  // Newton on u = atanh(s) from v / (curvature + degeneration) approaches the root from one side,
  // because the function is concave there, so it needs no damping.
  function automatic real steer(input real v, input real curvature, input real degeneration);
    real u, t, step;
    u = v / (curvature + degeneration);
    for (int k = 0; k < 60; k++) begin
      t = $tanh(u);
      step = (curvature * u + degeneration * t - v) / (curvature + degeneration * (1.0 - t * t));
      u = u - step;
      if (step < 1e-15 && step > -1e-15) break;
    end
    steer = $tanh(u);
  endfunction

  function automatic real tail_current(input logic [4:0] c);
    integer weight;
    weight = 1 * (c[0] === 1'b1) + 2 * (c[1] === 1'b1) + 4 * (c[2] === 1'b1)
           + 8 * (c[3] === 1'b1) + 16 * (c[4] === 1'b1);
    tail_current = dac_floor_a + dac_unit_a * weight + tail_offset_a;
  endfunction

  function automatic real preamp(input real v);
    preamp = preamp_full_v * steer(v, preamp_curvature_v, preamp_degeneration_v);
  endfunction

  function automatic real output_stage(input real base, input logic [4:0] c);
    real current;
    current = tail_current(c);
    output_stage = alpha * output_res_ohm * current
                 * steer(base, output_curvature_v, output_degeneration_ohm * current);
  endfunction

  function real swing_vppd(input logic [4:0] c);
    swing_vppd = output_stage(preamp(0.3), c) - output_stage(preamp(-0.3), c);
  endfunction

  function automatic real optical(input real v);
    real drive;
    drive = v - vpi_v / 2.0;  // quadrature
    optical = p_in / 2.0 * (1.0 + $cos(PI * drive / vpi_v));
  endfunction

  // TIME STEPPING
  localparam real SETTLED_V = 1e-9;

  real base, gain_preamp, gain_output, target_base, target_out, next_ps;
  string path;

  initial begin
    if ($value$plusargs("model_params=%s", path)) read_parameters(path);
    gain_preamp = 1.0 - $exp(-2.0 * PI * preamp_pole_hz * STEP_PS * 1e-12);
    gain_output = 1.0 - $exp(-2.0 * PI * output_pole_hz * STEP_PS * 1e-12);
    base = preamp(vin);
    vout = output_stage(base, code);
    power = optical(vout);
  end

  // Steps fall on multiples of STEP_PS. Once both poles sit within 1 nV of their targets, the
  // stepping waits for vin or code to change and resumes at the next multiple, so a trim search,
  // static for most of its run, costs almost nothing.
  always begin
    next_ps = ($floor($realtime / STEP_PS + 1e-6) + 1.0) * STEP_PS;
    #(next_ps - $realtime);
    target_base = preamp(vin);
    base = base + gain_preamp * (target_base - base);
    target_out = output_stage(base, code);
    vout = vout + gain_output * (target_out - vout);
    power = optical(vout);
    if ($abs(target_base - base) < SETTLED_V && $abs(target_out - vout) < SETTLED_V)
      @(vin or code);
  end

endmodule
