// Known-answer probe of the model for the unit tests.
`timescale 1ps / 100fs

module model_probe_tb;

  real        vin;
  logic [4:0] code;
  real        vout, power;
  real        half;

  aquel_model u_model (.vin(vin), .code(code), .vout(vout), .power(power));

  initial begin
    vin = -0.3;
    code = 5'd5;
    #1;
    $display("swing_code5_vppd = %.12f", u_model.swing_vppd(5'd5));
    $display("swing_code16_vppd = %.12f", u_model.swing_vppd(5'd16));
    $display("power_at_0v = %.12f", u_model.optical(0.0));
    $display("power_at_half_vpi = %.12f", u_model.optical(u_model.vpi_v / 2.0));
    $display("power_at_minus_half_vpi = %.12f", u_model.optical(-u_model.vpi_v / 2.0));

    // STEP THROUGH THE POLES
    half = u_model.swing_vppd(code) / 2.0;
    #99.25;
    vin = 0.3;
    #10;
    $display("step_share_10ps = %.6f", (vout + half) / (2.0 * half));
    $finish;
  end

endmodule
