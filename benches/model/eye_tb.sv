// Long PRBS eye on the model: NRZ data with linear edges at the pins, output and optical power recorded.
`timescale 1ps / 100fs

module eye_tb;

  localparam int    MAX_BITS  = 40000;
  localparam real   UNIT_PS   = 40.0;   // 25 Gb/s
  localparam real   EDGE_PS   = 15.0;   // 0-100 %
  localparam real   LEVEL_V   = 0.3;    // 600 mVpp,d at the pins
  localparam real   START_PS  = 100.0;  // first bit
  localparam int    SKIP_BITS = 8;      // left out of the optical levels
  localparam real   PI        = 3.14159265358979323846;

  real        vin;
  logic [4:0] code;
  real        vout, power;

  aquel_model u_model (.vin(vin), .code(code), .vout(vout), .power(power));

  logic       bits [0:MAX_BITS-1];
  string      bits_file, wave_file;
  integer     count, code_value, wave;
  real        sample_ps;

  // Data in and waveform out, half a step after the model's own steps, so line k holds
  // the output at k ps.
  real    now_ps, from_v, to_v, edge_share;
  integer index;

  initial begin
    if (!$value$plusargs("bits=%s", bits_file)) $fatal(1, "eye bench: +bits=FILE missing");
    if (!$value$plusargs("bit_count=%d", count)) $fatal(1, "eye bench: +bit_count=N missing");
    if (!$value$plusargs("code=%d", code_value)) $fatal(1, "eye bench: +code=N missing");
    if (!$value$plusargs("wave=%s", wave_file)) $fatal(1, "eye bench: +wave=FILE missing");
    if (count < 2 * SKIP_BITS || count > MAX_BITS) $fatal(1, "eye bench: %0d bits out of range", count);
    for (int k = 0; k < count; k++) bits[k] = 1'bx;
    $readmemb(bits_file, bits, 0, count - 1);
    for (int k = 0; k < count; k++)
      if (bits[k] !== 1'b0 && bits[k] !== 1'b1) $fatal(1, "eye bench: bit %0d of %s unread", k, bits_file);
    wave = $fopen(wave_file, "w");
    if (wave == 0) $fatal(1, "eye bench: cannot write %s", wave_file);
    code = code_value[4:0];
    vin = -LEVEL_V;
  end

  initial begin
    #0.5;
    forever begin
      now_ps = $realtime;
      index = $rtoi($floor((now_ps - START_PS) / UNIT_PS));
      if (index >= count) begin
        $fclose(wave);
        report();
        $finish;
      end
      if (index >= 0) begin
        from_v = (index == 0) ? -LEVEL_V : (bits[index - 1] ? LEVEL_V : -LEVEL_V);
        to_v = bits[index] ? LEVEL_V : -LEVEL_V;
        edge_share = (now_ps - START_PS - index * UNIT_PS) / EDGE_PS;
        if (edge_share > 1.0) edge_share = 1.0;
        vin = from_v + (to_v - from_v) * edge_share;
      end
      $fwrite(wave, "%.6f %.6f\n", vout, power);
      #1;
    end
  end

  // OPTICAL LEVELS
  // Sampled at mid-bit, delayed by half an edge and the group delay of the two poles.
  real    one_sum, zero_sum;
  integer ones, zeros;

  initial begin
    one_sum = 0.0;
    zero_sum = 0.0;
    ones = 0;
    zeros = 0;
    #1;
    sample_ps = UNIT_PS / 2.0 + EDGE_PS / 2.0
              + 1e12 / (2.0 * PI * u_model.preamp_pole_hz) + 1e12 / (2.0 * PI * u_model.output_pole_hz);
    #(START_PS + sample_ps - 1.0);
    for (int k = 0; k < count; k++) begin
      if (k >= SKIP_BITS) begin
        if (bits[k]) begin
          one_sum = one_sum + power;
          ones = ones + 1;
        end else begin
          zero_sum = zero_sum + power;
          zeros = zeros + 1;
        end
      end
      #(UNIT_PS);
    end
  end

  task automatic report();
    real one_level, zero_level;
    if (ones == 0 || zeros == 0) $fatal(1, "eye bench: no ones or no zeros sampled");
    one_level = one_sum / ones;
    zero_level = zero_sum / zeros;
    if (!(zero_level > 0.0)) $fatal(1, "eye bench: zero level %g is not positive", zero_level);
    $display("code = %0d", code);
    $display("swing_vppd = %.6f", u_model.swing_vppd(code));
    $display("sample_delay_ps = %.2f", sample_ps);
    $display("optical_one = %.6f", one_level);
    $display("optical_zero = %.6f", zero_level);
    $display("extinction_ratio_db = %.4f", 10.0 * $log10(one_level / zero_level));
    $display("vpi_v = %.4f", u_model.vpi_v);
  endtask

endmodule
