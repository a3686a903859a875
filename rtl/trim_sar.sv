// Successive-approximation search for the tail trim code.
module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       load,     // copy code_in on this edge, outside a search
  input  logic [4:0] code_in,  // stored code for power-up
  input  logic       comp,
  output logic [4:0] code,
  output logic       done,
  output logic       busy
);

  logic [4:0] trial;   // one-hot bit under test
  logic       settle;  // first cycle after start, decision ignored
  logic [4:0] kept;

  // Comparator high means V(outp) - V(outn) is above vref, so the trial bit is cleared.
  assign kept = comp ? (code & ~trial) : code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= 5'd16;
      trial  <= 5'b10000;
      settle <= 1'b0;
      done   <= 1'b0;
      busy   <= 1'b0;
    end else if (start) begin
      code   <= 5'b10000;
      trial  <= 5'b10000;
      settle <= 1'b1;
      done   <= 1'b0;
      busy   <= 1'b1;
    end else if (busy) begin
      // The sense divider switches its vref leg in with busy, so the first cycle only settles it.
      if (settle) begin
        settle <= 1'b0;
      end else if (trial[0]) begin
        code <= kept;
        done <= 1'b1;
        busy <= 1'b0;
      end else begin
        code  <= kept | (trial >> 1);
        trial <= trial >> 1;
      end
    end else if (load) begin
      // A search in progress ignores load, and start wins over load on the same edge.
      code <= code_in;
      done <= 1'b1;
    end
  end

endmodule
