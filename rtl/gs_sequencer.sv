module gs_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sleep,
  input  logic [2:0] cycles,
  output logic       pd,
  output logic       cfrst,
  output logic       ready
);

  logic       awake_n;
  logic [2:0] count;
  logic       done;

  // sleep acts as an asynchronous reset so the macro powers down with the clocks stopped
  assign awake_n = rst_n & ~sleep;

  // sleep is released asynchronously to clk and is not synchronised. Only pd has a D input that
  // differs from its reset value at release, so a recovery violation delays wake-up by at most one
  // clock, and a metastable pd has a whole period, 5 us at the fastest clock, to resolve before the count samples it.
  always_ff @(posedge clk or negedge awake_n)
    if (!awake_n) pd <= 1'b1;
    else          pd <= 1'b0;

  // reset hold
  assign done = !pd && count == cycles;

  always_ff @(posedge clk or negedge awake_n)
    if (!awake_n)             count <= 3'd0;
    else if (!pd && !done)    count <= count + 3'd1;

  always_ff @(posedge clk or negedge awake_n)
    if (!awake_n) begin
      cfrst <= 1'b1;
      ready <= 1'b0;
    end else if (done) begin
      cfrst <= 1'b0;
      ready <= 1'b1;
    end

endmodule
