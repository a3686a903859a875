// Trim logic as placed beside the core, with the kit cells that drive its analog pins.
module trim_sar_top (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       load,
  input  logic [4:0] code_in,
  input  logic       comp,
  output logic [4:0] code,
  output logic       done,
  output logic       busy
);

  logic       comp_sar;
  logic [4:0] code_sar;
  logic       busy_sar;

  // COMPARATOR INPUT
  sg13g2_buf_1 receive_comp (.A(comp), .X(comp_sar));

  trim_sar sar (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (start),
    .load    (load),
    .code_in (code_in),
    .comp    (comp_sar),
    .code    (code_sar),
    .done    (done),
    .busy    (busy_sar)
  );

  // DAC CODE LINES
  // Sized for each line's load at the kit's slow corner, so that the lines switch together.
  // The flow keeps these cells as they are, and the trim testbench simulates the same ones.
  sg13g2_buf_16 drive_code4 (.A(code_sar[4]), .X(code[4]));
  sg13g2_buf_16 drive_code3 (.A(code_sar[3]), .X(code[3]));
  sg13g2_buf_8  drive_code2 (.A(code_sar[2]), .X(code[2]));
  sg13g2_buf_4  drive_code1 (.A(code_sar[1]), .X(code[1]));
  sg13g2_buf_2  drive_code0 (.A(code_sar[0]), .X(code[0]));

  // SENSE DIVIDER SWITCH
  sg13g2_buf_1  drive_busy (.A(busy_sar), .X(busy));

endmodule
