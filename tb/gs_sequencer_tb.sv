`timescale 1ns / 1ps

module gs_sequencer_tb;

  localparam real PERIOD = 10000.0;
  localparam real PHI1_RISE = 25.0;
  localparam real PHI1_FALL = 4975.0;
  localparam real PHI2_RISE = 5025.0;
  localparam real PHI2_FALL = 9975.0;
  localparam real VDD = 1.8;
  localparam real GAIN = 4.0;
  localparam real VIN = 0.25;
  localparam integer PERIOD_LIMIT = 3000;
  localparam integer TRIALS = 32;
  localparam integer CONVERSIONS = 10;
  localparam integer STEADY_FIRST = 6;

  // the sar samples 20 ns before phi2 falls, where the model also takes a 5 ns step; reading
  // 1 ps later gives the value after that step whatever order the simulator picks
  localparam real SAR_SAMPLE = PHI2_FALL - 20.0 + 0.001;

  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic clocks_on = 1'b1;
  logic rst_n = 1'b0;
  logic sleep = 1'b1;
  logic [2:0] cycles = 3'd3;
  logic pd, cfrst, ready;
  logic [1:0] gain = 2'b10;
  real inp = VDD / 2.0 + VIN / 2.0;
  real inn = VDD / 2.0 - VIN / 2.0;
  real outp, outn;

  gs_sequencer sequencer (.clk(phi1), .rst_n, .sleep, .cycles, .pd, .cfrst, .ready);
  gs_stage stage (.inp, .inn, .phi1, .phi2, .pd, .cfrst, .gain, .outp, .outn);

  integer checks = 0;
  integer failures = 0;
  integer seed = 1;

  // clocks
  integer period;

  initial begin
    for (period = 0; period < PERIOD_LIMIT; period++) begin
      #(PHI1_RISE) phi1 = clocks_on;
      #(PHI1_FALL - PHI1_RISE) phi1 = 1'b0;
      #(PHI2_RISE - PHI1_FALL) phi2 = clocks_on;
      #(PHI2_FALL - PHI2_RISE) phi2 = 1'b0;
      #(PERIOD - PHI2_FALL);
    end
    $display("FAIL %0.3f us: the bench ran out of its %0d clock periods", $realtime / 1000.0, PERIOD_LIMIT);
    $finish;
  end

  // output history
  realtime edge_time = 0.0;
  realtime pd_time = 0.0;
  realtime cfrst_time = 0.0;
  realtime ready_time = 0.0;
  integer pd_toggles = 0;
  integer cfrst_toggles = 0;
  integer ready_toggles = 0;

  always @(posedge phi1) edge_time = $realtime;

  always @(pd) begin
    pd_time = $realtime;
    pd_toggles++;
  end

  always @(cfrst) begin
    cfrst_time = $realtime;
    cfrst_toggles++;
  end

  always @(ready) begin
    ready_time = $realtime;
    ready_toggles++;
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.3f us, cycles %0d: %s", $realtime / 1000.0, cycles, what);
    end
  endtask

  // waits until the given time into the current period, or into the next one if it has passed
  task automatic wait_offset(input real offset);
    real start, target;
    start = $floor($realtime / PERIOD) * PERIOD;
    target = start + offset;
    if (target <= $realtime) target = target + PERIOD;
    #(target - $realtime);
  endtask

  task automatic next_edge(output realtime at);
    @(posedge phi1);
    at = $realtime;
    #1;
  endtask

  function automatic real differential();
    differential = outp - outn;
  endfunction

  task automatic set_input(input bit use_reset, input bit value);
    if (use_reset) rst_n = !value;
    else           sleep = value;
  endtask

  function automatic string source(input bit use_reset);
    source = use_reset ? "rst_n" : "sleep";
  endfunction

  // asserts sleep or rst_n now, then checks the outputs 1 ps later for changes after the assertion
  task automatic assert_power_down(input bit use_reset, input string where);
    realtime at;
    at = $realtime;
    set_input(use_reset, 1'b1);
    #0.001;
    check(pd === 1'b1 && pd_time <= at, $sformatf("%s %s: pd not set at once", source(use_reset), where));
    check(cfrst === 1'b1 && cfrst_time <= at, $sformatf("%s %s: cfrst not set at once", source(use_reset), where));
    check(ready === 1'b0 && ready_time <= at, $sformatf("%s %s: ready not cleared at once", source(use_reset), where));
    check(outp == VDD && outn == VDD, $sformatf("%s %s: model outputs not at vdd in power-down", source(use_reset), where));
  endtask

  // power-down held for a number of periods
  task automatic stay_asleep(input integer periods, input string where);
    integer pd_before, cfrst_before, ready_before;
    pd_before = pd_toggles;
    cfrst_before = cfrst_toggles;
    ready_before = ready_toggles;
    #(periods * PERIOD);
    check(pd === 1'b1 && cfrst === 1'b1 && ready === 1'b0 && pd_toggles == pd_before &&
          cfrst_toggles == cfrst_before && ready_toggles == ready_before,
          $sformatf("%s: outputs left their power-down values", where));
  endtask

  // releases sleep or rst_n at the given time into a period and checks the whole wake-up: pd on the
  // first edge, cfrst for cycles + 1 edges after it, ready with cfrst, and the conversions from the
  // first phase 2 in which the sar sees ready high
  task automatic wake(input bit use_reset, input real offset, input string where);
    string name;
    realtime at;
    integer pd_before, cfrst_before, ready_before, converted;
    real conversion [1:CONVERSIONS];

    name = $sformatf("%s %s", source(use_reset), where);
    wait_offset(offset);
    pd_before = pd_toggles;
    cfrst_before = cfrst_toggles;
    ready_before = ready_toggles;
    set_input(use_reset, 1'b0);
    #0.001;
    check(pd === 1'b1 && cfrst === 1'b1 && ready === 1'b0, $sformatf("%s: outputs moved at release without a clock", name));

    converted = 0;
    for (int index = 0; index <= cycles + CONVERSIONS; index++) begin
      next_edge(at);

      if (index == 0)
        check(pd === 1'b0 && pd_time == at && pd_toggles == pd_before + 1,
              $sformatf("%s: pd did not fall on the first edge after release", name));

      // reset hold
      if (index <= cycles) begin
        check(cfrst === 1'b1 && cfrst_toggles == cfrst_before,
              $sformatf("%s: cfrst fell %0d edges after pd, before cycles + 1", name, index));
        check(ready === 1'b0 && ready_toggles == ready_before,
              $sformatf("%s: ready rose %0d edges after pd, before cfrst fell", name, index));
      end

      if (index == cycles + 1) begin
        check(cfrst === 1'b0 && cfrst_time == at && cfrst_toggles == cfrst_before + 1,
              $sformatf("%s: cfrst did not fall on edge cycles + 1 after pd", name));
        check(ready === 1'b1 && ready_time == at && ready_toggles == ready_before + 1,
              $sformatf("%s: ready did not rise on the edge where cfrst fell", name));
      end

      wait_offset(SAR_SAMPLE);
      if (cfrst === 1'b1)
        check(differential() == 0.0, $sformatf("%s: differential output %g V with cfrst high in phase 2", name, differential()));
      if (ready === 1'b1 && converted < CONVERSIONS) begin
        converted++;
        conversion[converted] = differential();
      end
    end

    // conversions
    check(pd_toggles == pd_before + 1 && cfrst_toggles == cfrst_before + 1 && ready_toggles == ready_before + 1,
          $sformatf("%s: outputs moved during the conversions", name));
    if (converted < CONVERSIONS) begin
      check(1'b0, $sformatf("%s: only %0d conversions with ready high", name, converted));
    end else begin
      for (int n = STEADY_FIRST; n <= CONVERSIONS; n++)
        check(conversion[1] == conversion[n],
              $sformatf("%s: first conversion %.9f V differs from conversion %0d, %.9f V", name, conversion[1], n, conversion[n]));
      check(conversion[CONVERSIONS] > GAIN * VIN - 1.0e-3 && conversion[CONVERSIONS] < GAIN * VIN + 1.0e-3,
            $sformatf("%s: steady conversion %.6f V is not the gain times %.3f V", name, conversion[CONVERSIONS], VIN));
    end
  endtask

  // puts the macro down, releases it and asserts power-down again a number of edges past the pd edge
  task automatic interrupt(input bit use_reset, input integer after, input real offset, input string where);
    realtime at;
    wait_offset(1000.0);
    set_input(use_reset, 1'b1);
    wait_offset(3000.0);
    sleep = 1'b0;
    rst_n = 1'b1;
    for (int edge_count = 0; edge_count <= after; edge_count++)
      next_edge(at);
    wait_offset(offset);
    if (after <= cycles)
      check(pd === 1'b0 && cfrst === 1'b1, $sformatf("%s %s: not inside the hold", source(use_reset), where));
    else
      check(ready === 1'b1, $sformatf("%s %s: not awake", source(use_reset), where));
    assert_power_down(use_reset, where);
  endtask

  // directed cases for one cycles value
  task automatic directed(input bit use_reset);
    realtime stopped;

    wake(use_reset, 3000.0, "released from power-down");

    wait_offset(7000.0);
    assert_power_down(use_reset, "awake, clock running");
    stay_asleep(2, "awake, clock running");
    wake(use_reset, 8000.0, "after power-down while awake");

    wait_offset(9990.0);
    clocks_on = 1'b0;
    #(PERIOD);
    wait_offset(4000.0);
    stopped = edge_time;
    assert_power_down(use_reset, "awake, clock stopped");
    stay_asleep(2, "clock stopped");
    check(edge_time == stopped, "clock edges seen while the clock was stopped");
    wait_offset(9990.0);
    clocks_on = 1'b1;
    wake(use_reset, 500.0, "after power-down with the clock stopped");

    interrupt(use_reset, 0, 6000.0, "after the pd edge, inside the hold");
    wake(use_reset, 4000.0, "after power-down inside the hold");

    interrupt(use_reset, cycles, 9500.0, "after the last edge of the hold");
    wake(use_reset, 2000.0, "after power-down at the end of the hold");
  endtask

  // rst_n pulsed while sleep holds the macro down, released first
  task automatic reset_while_asleep();
    wait_offset(1000.0);
    sleep = 1'b1;
    #1;
    assert_power_down(1'b1, "asleep");
    stay_asleep(1, "rst_n asleep");
    wait_offset(4000.0);
    sleep = 1'b0;
    stay_asleep(2, "sleep released under rst_n");
    wake(1'b1, 6000.0, "released after sleep");
  endtask

  // seeded trials: random hold value, source, point of assertion, stopped clock and sleep time
  task automatic random_trial(input integer trial);
    bit use_reset, stop;
    integer after, asleep;
    real offset;

    use_reset = $unsigned($random(seed)) % 2;
    after = $unsigned($random(seed)) % (cycles + 4);
    offset = 100.0 + $unsigned($random(seed)) % 9800;
    stop = $unsigned($random(seed)) % 4 == 0;
    asleep = $unsigned($random(seed)) % 3;

    if (stop) begin
      wait_offset(3000.0);
      sleep = 1'b0;
      rst_n = 1'b1;
      for (int edge_count = 0; edge_count <= after; edge_count++) @(posedge phi1);
      wait_offset(9990.0);
      clocks_on = 1'b0;
      #(PERIOD + offset);
      assert_power_down(use_reset, $sformatf("trial %0d, %0d edges after pd, clock stopped", trial, after));
      wait_offset(9990.0);
      clocks_on = 1'b1;
    end else begin
      interrupt(use_reset, after, offset, $sformatf("trial %0d, %0d edges after pd", trial, after));
    end

    #(asleep * PERIOD);
    offset = 100.0 + $unsigned($random(seed)) % 9800;
    wake(use_reset, offset, $sformatf("trial %0d", trial));
  endtask

  initial begin
    #(PERIOD / 2);
    rst_n = 1'b1;

    for (int value = 0; value < 8; value++) begin
      sleep = 1'b1;
      cycles = value;
      directed(1'b0);
      rst_n = 1'b0;
      sleep = 1'b0;
      directed(1'b1);
      reset_while_asleep();
    end

    for (int trial = 0; trial < TRIALS; trial++) begin
      wait_offset(9000.0);
      sleep = 1'b1;
      cycles = $unsigned($random(seed)) % 8;
      random_trial(trial);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
