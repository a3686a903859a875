// Wrapper that gives trim_sar one input and one output vector for ngspice d_cosim.
`timescale 1ps / 1ps

// The ivlng shim maps the first node of each d_cosim vector to the MSB, so the instance lists
// its nodes as [start rst_n comp clk] and [busy done code4 code3 code2 code1 code0]. The shim
// also counts simulation time in time units, so the unit must equal the precision.
module trim_sar_cosim (
  input  wire [3:0] ins,   // {start, rst_n, comp, clk}
  output wire [6:0] outs   // {busy, done, code[4:0]}
);

  trim_sar sar (
    .clk   (ins[0]),
    .comp  (ins[1]),
    .rst_n (ins[2]),
    .start (ins[3]),
    .code  (outs[4:0]),
    .done  (outs[5]),
    .busy  (outs[6])
  );

endmodule
