`timescale 1ns / 1ps

module trim_sar_tb;

  localparam real PERIOD = 10.0;                // 100 MHz
  localparam real SETTLED = 1.0;                // checks and new inputs, after each rising edge
  localparam int  SEARCH_CYCLES = 6;            // rising edges after the one that takes start, up to done
  localparam real COMPARATOR_OFFSET = 9.0e-3;   // 3 sigma at the 3 mV sigma limit, so 18 mV of V_od
  localparam real SENSE_TAU = 1.2;              // sense node time constant at its bound, ns
  localparam real TRIM_INPUT = 0.3;             // full static imbalance at the pins, V
  localparam real WATCHDOG = 100000.0;          // ns, about six times the whole run
  localparam int  HOLD_CYCLES = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [4:0] code_in = 5'd0;
  logic       comp;
  logic       comp_latch;
  logic       scramble = 1'b0;                  // comp from a pattern, to show that an idle SAR ignores it
  logic       scramble_value = 1'b0;
  logic [4:0] code;
  logic       done;
  logic       busy;

  real vin = TRIM_INPUT;
  real vout;
  real power;
  real vref = 0.755;
  real offset = COMPARATOR_OFFSET;

  int failures = 0;
  int checks = 0;

  // DEVICE AND MODEL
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

  aquel_model model (
    .vin   (vin),
    .code  (code),
    .vout  (vout),
    .power (power)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // SENSE DIVIDER
  // sp - sn is (V_od - vref)/2 while busy and V_od/2 otherwise, behind one pole. Each change
  // of its target restarts the exponential from the value reached so far.
  real sense_from = 0.0;
  real sense_to = 0.0;
  real sense_since = 0.0;

  function automatic real sense_now();
    return sense_to + (sense_from - sense_to) * $exp(-($realtime - sense_since) / SENSE_TAU);
  endfunction

  always @(vout, vref, busy) begin
    sense_from = sense_now();
    sense_to = 0.5 * (vout - (busy === 1'b1 ? vref : 0.0));
    sense_since = $realtime;
  end

  // COMPARATOR
  // High means V_od(+) above vref. It decides on the falling edge and its latch holds until the next.
  always @(negedge clk) comp_latch <= (sense_now() > offset);

  assign comp = scramble ? scramble_value : comp_latch;

  // REFERENCE
  function automatic real settled_output(input int value);
    return 0.5 * model.swing_vppd(value[4:0]);
  endfunction

  function automatic bit decides_below(input int value, input real reference, input real offset_value);
    return 0.5 * (settled_output(value) - reference) <= offset_value;
  endfunction

  // Largest code that the comparator calls below, or 0 when every code is above.
  function automatic int expected_code(input real reference, input real offset_value);
    int result = 0;
    for (int value = 0; value < 32; value++)
      if (decides_below(value, reference, offset_value)) result = value;
    return result;
  endfunction

  // vref that puts the comparator's trip point halfway between a code and the next one up
  function automatic real vref_for(input int target, input real offset_value);
    real low, high;
    low = settled_output(target);
    if (target < 31) high = settled_output(target + 1);
    else high = 2.0 * low - settled_output(30);
    return 0.5 * (low + high) - 2.0 * offset_value;
  endfunction

  // CHECKS
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s (code %b, busy %b, done %b)", $realtime, what, code, busy, done);
    end
  endtask

  task automatic check_reset_state(input string when);
    check(code === 5'd16 && busy === 1'b0 && done === 1'b0, {"reset state ", when});
  endtask

  task automatic next_edge();
    @(posedge clk);
    #(SETTLED);
  endtask

  task automatic finish_run();
    $display("checks %0d", checks);
    $display("bench_failures = %0d", failures);
    $finish;
  endtask

  // SEQUENCES
  task automatic apply_reset();
    next_edge();
    rst_n = 1'b0;
    #0.1;
    check_reset_state("right after rst_n falls");
    next_edge();
    next_edge();
    check_reset_state("during reset");
    rst_n = 1'b1;
    next_edge();
    check_reset_state("after release");
  endtask

  // Takes the next rising edge for start, so the edge after this returns is edge 1 of the search.
  task automatic take_start();
    start = 1'b1;
    next_edge();
    start = 1'b0;
    check(code === 5'd16 && busy === 1'b1 && done === 1'b0, "edge that takes start");
  endtask

  // Follows a started search to done and checks busy and done on every edge. edges_done
  // counts the edges already taken after the one that took start.
  task automatic finish_search_after(input int edges_done, input int expected, input string label);
    int cycles = edges_done;
    while (done !== 1'b1 && cycles < 4 * SEARCH_CYCLES) begin
      next_edge();
      cycles++;
      if (done !== 1'b1) check(busy === 1'b1 && done === 1'b0, {label, ": busy without done"});
    end
    check(cycles == SEARCH_CYCLES, $sformatf("%s: done after %0d edges", label, cycles));
    check(busy === 1'b0 && done === 1'b1, {label, ": busy falls with done"});
    check(code === expected[4:0], $sformatf("%s: result %0d, expected %0d", label, code, expected));
  endtask

  task automatic finish_search(input int expected, input string label);
    finish_search_after(0, expected, label);
  endtask

  // One rising edge with load high and the stored code on code_in, outside a search
  task automatic load_code(input int value, input string label);
    code_in = value[4:0];
    load = 1'b1;
    next_edge();
    load = 1'b0;
    code_in = ~value[4:0];
    check(code === value[4:0] && done === 1'b1 && busy === 1'b0,
          $sformatf("%s: code %0d loaded", label, value));
  endtask

  task automatic search(input int target, input string label);
    int expected;
    vref = vref_for(target, offset);
    expected = expected_code(vref, offset);
    check(expected == target,
          $sformatf("%s: swing per code is not monotonic near code %0d", label, target));
    next_edge();
    take_start();
    finish_search(expected, label);
  endtask

  // Settled model output at the latched code, which the reference assumes
  task automatic check_model_output();
    real step;
    step = settled_output(31) - settled_output(30);
    check(vout - settled_output(code) < 0.1 * step && settled_output(code) - vout < 0.1 * step,
          $sformatf("model output %0.4f V against swing/2 %0.4f V", vout, settled_output(code)));
  endtask

  initial begin
    #(WATCHDOG);
    failures++;
    $display("FAIL at %0.1f ns: watchdog", $realtime);
    finish_run();
  end

  initial begin
    int order[$];
    int previous;

    // POWER-UP RESET
    #(0.1 * PERIOD);
    apply_reset();

    // EVERY CODE FROM RESET, BOTH OFFSET SIGNS
    for (int sign = 1; sign >= -1; sign -= 2) begin
      offset = sign * COMPARATOR_OFFSET;
      for (int target = 0; target < 32; target++) begin
        apply_reset();
        search(target, $sformatf("code %0d from reset, offset %0.0f mV", target, offset * 1.0e3));
        repeat (2) next_edge();
        check_model_output();
      end
    end
    offset = COMPARATOR_OFFSET;

    // FROM THE PREVIOUS RESULT
    order = '{31, 0, 16, 15, 1, 30, 10, 21, 21, 5, 26};
    apply_reset();
    foreach (order[i])
      search(order[i], $sformatf("code %0d after code %0d", order[i], i == 0 ? 16 : order[i - 1]));

    // START DURING A SEARCH
    // A second start on any edge of a search, the last one included, begins a new search.
    for (int edge_count = 1; edge_count <= SEARCH_CYCLES; edge_count++) begin
      string label;
      label = $sformatf("restart on edge %0d", edge_count);
      vref = vref_for(3, offset);
      next_edge();
      take_start();
      repeat (edge_count - 1) next_edge();
      vref = vref_for(28, offset);
      take_start();
      finish_search(28, label);
    end

    // Start held high keeps the search at its first edge.
    vref = vref_for(9, offset);
    start = 1'b1;
    repeat (4) begin
      next_edge();
      check(code === 5'd16 && busy === 1'b1 && done === 1'b0, "start held");
    end
    start = 1'b0;
    finish_search(9, "after start held");

    // RESET DURING A SEARCH
    for (int edge_count = 1; edge_count < SEARCH_CYCLES; edge_count++) begin
      vref = vref_for(27, offset);
      next_edge();
      take_start();
      repeat (edge_count) next_edge();
      #(0.3 * PERIOD);
      rst_n = 1'b0;
      #0.1;
      check_reset_state($sformatf("rst_n after edge %0d of a search", edge_count));
      start = 1'b1;
      repeat (2) next_edge();
      check_reset_state("start during reset");
      start = 1'b0;
      rst_n = 1'b1;
      repeat (3) begin
        next_edge();
        check_reset_state("after release");
      end
    end

    // CODE HELD UNTIL RESET OR START
    // comp toggles on both clock edges and vref moves far, with the result latched.
    search(22, "before hold");
    previous = code;
    scramble = 1'b1;
    vref = 0.0;
    for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
      scramble_value = cycle[0];
      @(negedge clk) scramble_value = ~cycle[0];
      next_edge();
      check(code === previous[4:0] && done === 1'b1 && busy === 1'b0, "result held");
    end
    scramble = 1'b0;
    apply_reset();
    search(7, "after hold");

    // EVERY CODE LOADED
    // Each code is loaded from reset, then its complement on the next edge, so that every
    // bit is loaded both ways right after the opposite value.
    for (int value = 0; value < 32; value++) begin
      apply_reset();
      load_code(value, "from reset");
      check_model_output();
      load_code(31 - value, $sformatf("complement of %0d", value));
      repeat (2) next_edge();
      check(code === 5'(31 - value) && done === 1'b1 && busy === 1'b0, "loaded code held");
      check_model_output();
    end

    // code_in with load low
    apply_reset();
    load_code(12, "before code_in moves");
    for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
      code_in = 5'(cycle * 7 + 3);
      next_edge();
      check(code === 5'd12 && done === 1'b1 && busy === 1'b0, "code_in ignored with load low");
    end

    // LOAD DURING A SEARCH
    // load on any edge of a search, the last one included, leaves its result and done alone.
    for (int edge_count = 1; edge_count <= SEARCH_CYCLES; edge_count++) begin
      string label;
      label = $sformatf("load on edge %0d of a search", edge_count);
      load_code(2, {label, ", before"});
      vref = vref_for(19, offset);
      next_edge();
      take_start();
      repeat (edge_count - 1) begin
        next_edge();
        check(busy === 1'b1 && done === 1'b0, {label, ": busy without done"});
      end
      code_in = 5'd5;
      load = 1'b1;
      next_edge();
      load = 1'b0;
      if (edge_count < SEARCH_CYCLES) begin
        check(busy === 1'b1 && done === 1'b0, {label, ": load ignored"});
        finish_search_after(edge_count, 19, label);
      end else begin
        check(busy === 1'b0 && done === 1'b1 && code === 5'd19, {label, ": result kept"});
      end
      next_edge();
      check(code === 5'd19 && done === 1'b1 && busy === 1'b0, {label, ": result held"});
    end

    // load held high through a whole search takes code_in on the edge after done.
    vref = vref_for(11, offset);
    next_edge();
    code_in = 5'd29;
    load = 1'b1;
    take_start();
    finish_search(11, "load held during a search");
    next_edge();
    load = 1'b0;
    check(code === 5'd29 && done === 1'b1 && busy === 1'b0, "load held, edge after done");

    // LOAD WITH START
    for (int value = 0; value < 32; value += 31) begin
      load_code(value, "before load with start");
      vref = vref_for(24, offset);
      next_edge();
      code_in = value[4:0];
      load = 1'b1;
      take_start();
      load = 1'b0;
      finish_search(24, $sformatf("start with load of code %0d", value));
    end

    // LOAD RIGHT AFTER A SEARCH
    search(6, "before load");
    load_code(25, "right after a search");
    search(9, "search after load");
    load_code(0, "right after the second search");

    // RESET AFTER LOAD
    load_code(27, "before reset");
    apply_reset();
    load_code(4, "before reset with load high");
    code_in = 5'd13;
    load = 1'b1;
    #(0.3 * PERIOD);
    rst_n = 1'b0;
    #0.1;
    check_reset_state("rst_n with load high");
    repeat (2) next_edge();
    check_reset_state("load high during reset");
    load = 1'b0;
    rst_n = 1'b1;
    repeat (3) begin
      next_edge();
      check_reset_state("after release, load low");
    end
    search(16, "after load and reset");

    finish_run();
  end

endmodule
