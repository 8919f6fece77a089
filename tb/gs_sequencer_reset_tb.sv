`timescale 1ns / 1ps

module gs_sequencer_reset_tb;

  localparam real PERIOD = 10000.0;
  localparam real PHI1_RISE = 25.0;
  localparam real PHI1_FALL = 4975.0;
  localparam integer PERIOD_LIMIT = 400;
  localparam integer AWAKE_EDGES = 10;

  // a cell's outputs move 1 ns after its inputs with UNIT_DELAY, and the netlist is two cells deep
  // from rst_n to a flop output, so the outputs are sampled 5 ns after each event
  localparam real SETTLE = 5.0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic sleep = 1'b0;
  logic [2:0] cycles = 3'd0;
  wire pd, cfrst, ready;

  gs_sequencer sequencer (.clk, .rst_n, .sleep, .cycles, .pd, .cfrst, .ready);

  integer checks = 0;
  integer unknowns = 0;
  bit watching = 1'b0;

  // clock
  integer period;

  initial begin
    for (period = 0; period < PERIOD_LIMIT; period++) begin
      #(PHI1_RISE) clk = 1'b1;
      #(PHI1_FALL - PHI1_RISE) clk = 1'b0;
      #(PERIOD - PHI1_FALL);
    end
    $display("FAIL %0.3f us: the test ran out of its %0d clock periods", $realtime / 1000.0, PERIOD_LIMIT);
    $finish;
  end

  // every output change once the first reset has been applied
  always @(pd or cfrst or ready)
    if (watching && unknown()) begin
      unknowns++;
      $display("FAIL %0.3f us: output went unknown, pd %b cfrst %b ready %b", $realtime / 1000.0, pd, cfrst, ready);
    end

  // $isunknown of a concatenation returns 1 for known bits in Icarus 13, so the reduction xor is used
  function automatic bit unknown();
    unknown = ^{pd, cfrst, ready} === 1'bx;
  endfunction

  task automatic sample(input string where);
    checks++;
    if (unknown()) begin
      unknowns++;
      $display("FAIL %0.3f us, cycles %0d: unknown output %s, pd %b cfrst %b ready %b",
               $realtime / 1000.0, cycles, where, pd, cfrst, ready);
    end
  endtask

  task automatic edges(input integer count, input string where);
    for (int index = 0; index < count; index++) begin
      @(posedge clk);
      #(SETTLE);
      sample($sformatf("%s, edge %0d", where, index + 1));
    end
  endtask

  // rst_n falls after time 0 so that the asynchronous reset sees an edge in the rtl
  initial begin
    #1;
    rst_n = 1'b0;
    #(SETTLE);
    sample("in the power-on reset");
    watching = 1'b1;
    edges(2, "in the power-on reset");

    for (int asleep = 0; asleep < 2; asleep++)
      for (int value = 0; value < 8; value++) begin
        #(PERIOD / 3);
        rst_n = 1'b0;
        sleep = asleep;
        cycles = value;
        #(SETTLE);
        sample(asleep ? "in reset with sleep" : "in reset");
        edges(2, "in reset");

        #(PERIOD / 3);
        rst_n = 1'b1;
        #(SETTLE);
        sample("after reset release");
        if (asleep) begin
          edges(2, "asleep after reset");
          #(PERIOD / 3);
          sleep = 1'b0;
          #(SETTLE);
          sample("after sleep release");
        end
        edges(AWAKE_EDGES, "after release");
      end

    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
