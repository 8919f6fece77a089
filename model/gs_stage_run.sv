`timescale 1ns / 1ps

// drives the model one 10 us period a line of the stimulus file ("vin cfrst") and writes the
// differential and common-mode output 20 ns before phi2 falls, where the sar samples
module gs_stage_run;

  parameter real VDD = 1.8;
  parameter real GAIN = 4.0;
  parameter real GAIN_1 = 1.0;
  parameter real GAIN_2 = 2.0;
  parameter real GAIN_8 = 8.0;
  parameter real STEP_INPUT_V = 0.25;
  parameter real CUBIC_PER_V2 = 0.0;
  parameter real GBW_HZ = 2.4e6;
  parameter real BETA = 0.167;
  parameter real BETA_1 = 0.36;
  parameter real BETA_2 = 0.27;
  parameter real BETA_8 = 0.09;
  parameter logic [1:0] SETTING = 2'b10;
  parameter real SLEW_V_PER_US = 1.35;
  parameter real OFFSET_V = 0.0;
  parameter real NOISE_VRMS = 0.0;
  parameter integer SEED = 1;
  parameter integer MAX_PERIODS = 65536;

  real inp = VDD / 2.0;
  real inn = VDD / 2.0;
  real outp, outn;
  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic pd = 1'b0;
  logic cfrst = 1'b1;
  logic [1:0] gain = SETTING;

  gs_stage #(
    .VDD(VDD), .GAIN(GAIN), .STEP_INPUT_V(STEP_INPUT_V), .CUBIC_PER_V2(CUBIC_PER_V2), .GBW_HZ(GBW_HZ), .BETA(BETA), .SLEW_V_PER_US(SLEW_V_PER_US),
    .GAIN_1(GAIN_1), .GAIN_2(GAIN_2), .GAIN_8(GAIN_8), .BETA_1(BETA_1), .BETA_2(BETA_2), .BETA_8(BETA_8),
    .OFFSET_V(OFFSET_V), .NOISE_VRMS(NOISE_VRMS), .SEED(SEED)
  ) dut (.*);

  string stimulus, results;
  integer source, sink, fields, periods;
  real vin;
  integer reset;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("results=%s", results))
      $fatal(1, "+stimulus= and +results= are required");
    source = $fopen(stimulus, "r");
    sink = $fopen(results, "w");
    if (source == 0 || sink == 0) $fatal(1, "cannot open %s or %s", stimulus, results);

    periods = 0;
    fields = $fscanf(source, "%f %d\n", vin, reset);
    while (fields == 2 && periods < MAX_PERIODS) begin
      inp = VDD / 2.0 + vin / 2.0;
      inn = VDD / 2.0 - vin / 2.0;
      cfrst = reset[0];
      #25 phi1 = 1'b1;
      #4950 phi1 = 1'b0;
      #50 phi2 = 1'b1;
      // 1 ps after the model updates at this instant, so the read sees the update
      #4930.001 $fwrite(sink, "%.12e %.12e\n", outp - outn, (outp + outn) / 2.0);
      #19.999 phi2 = 1'b0;
      #25;
      periods = periods + 1;
      fields = $fscanf(source, "%f %d\n", vin, reset);
    end

    if (!$feof(source)) $fatal(1, "stimulus line %0d unread or past %0d periods", periods + 1, MAX_PERIODS);
    $fclose(sink);
    $display("periods = %0d", periods);
    $finish;
  end

endmodule
