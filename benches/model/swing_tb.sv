// DC swing of the model at every code, settled through its poles and from its own function.
`timescale 1ps / 100fs

module swing_tb;

  real        vin;
  logic [4:0] code;
  real        vout, power;
  real        plus, minus;

  aquel_model u_model (.vin(vin), .code(code), .vout(vout), .power(power));

  // Settling time: more than 50 time constants of either pole.
  localparam real SETTLE_PS = 400.0;

  initial begin
    vin = 0.0;
    code = 5'd0;
    #1;
    for (int c = 0; c < 32; c++) begin
      code = c[4:0];
      vin = 0.3;
      #(SETTLE_PS);
      plus = vout;
      vin = -0.3;
      #(SETTLE_PS);
      minus = vout;
      $display("model code %0d settled_vppd %.9f function_vppd %.9f", c, plus - minus,
               u_model.swing_vppd(code));
    end
    $finish;
  end

endmodule
