// Wrapper that gives trim_sar one input and one output vector for ngspice d_cosim.
`timescale 1ps / 1ps

// The ivlng shim maps the first node of each d_cosim vector to the MSB, so the instance lists
// its nodes as [load code_in4 code_in3 code_in2 code_in1 code_in0 start rst_n comp clk] and
// [busy done code4 code3 code2 code1 code0]. The shim also counts simulation time in time
// units, so the unit must equal the precision.
module trim_sar_cosim (
  input  wire [9:0] ins,   // {load, code_in[4:0], start, rst_n, comp, clk}
  output wire [6:0] outs   // {busy, done, code[4:0]}
);

  trim_sar sar (
    .clk     (ins[0]),
    .comp    (ins[1]),
    .rst_n   (ins[2]),
    .start   (ins[3]),
    .code_in (ins[8:4]),
    .load    (ins[9]),
    .code    (outs[4:0]),
    .done    (outs[5]),
    .busy    (outs[6])
  );

endmodule
