`timescale 1ns / 1ps

module trim_sar_reset_tb;

  localparam real PERIOD = 10.0;
  localparam int  RELEASED_CYCLES = 8;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic       load = 1'bx;
  logic [4:0] code_in = 5'bx;
  logic       comp = 1'bx;
  logic [4:0] code;
  logic       done;
  logic       busy;

  int unknown = 0;

  trim_sar dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (start),
    .load    (load),
    .code_in (code_in),
    .comp    (comp),
    .code    (code),
    .done    (done),
    .busy    (busy)
  );

  // Every output bit that is X or Z counts once at each check.
  task automatic count_unknown(input string when);
    logic [6:0] outputs;
    outputs = {code, done, busy};
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    if ($isunknown(outputs))
      $display("unknown output %s: code %b, done %b, busy %b", when, code, done, busy);
  endtask

  // CLOCK
  // It leaves X after a quarter period and runs from then on.
  initial begin
    #(0.25 * PERIOD);
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  initial begin
    // RESET WITH START, LOAD, CODE_IN AND COMP UNKNOWN
    @(posedge clk);
    #1.0;
    rst_n = 1'b0;
    #0.1;
    count_unknown("right after rst_n falls");
    repeat (2) @(posedge clk);
    #1.0;
    count_unknown("during reset, clock running");

    // RELEASE WITH START AND LOAD LOW, CODE_IN AND COMP UNKNOWN
    start = 1'b0;
    load = 1'b0;
    #1.0;
    rst_n = 1'b1;
    #0.1;
    count_unknown("right after release");
    for (int cycle = 1; cycle <= RELEASED_CYCLES; cycle++) begin
      @(posedge clk);
      #1.0;
      count_unknown($sformatf("on edge %0d after release", cycle));
      @(negedge clk);
      #1.0;
      count_unknown($sformatf("after falling edge %0d", cycle));
    end

    // LOAD AFTER RELEASE
    @(negedge clk);
    code_in = 5'd21;
    load = 1'b1;
    @(posedge clk);
    #1.0;
    count_unknown("on the edge that loads");
    load = 1'b0;
    code_in = 5'bx;
    repeat (2) @(posedge clk);
    #1.0;
    count_unknown("after load, code_in unknown");

    // RESET WITH LOAD HIGH, RELEASED INTO A LOAD
    rst_n = 1'b0;
    code_in = 5'd10;
    load = 1'b1;
    #0.1;
    count_unknown("right after rst_n falls, load high");
    repeat (2) @(posedge clk);
    #1.0;
    count_unknown("during reset, load high");
    rst_n = 1'b1;
    for (int cycle = 1; cycle <= 2; cycle++) begin
      @(posedge clk);
      #1.0;
      count_unknown($sformatf("on edge %0d after release into a load", cycle));
    end

    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
