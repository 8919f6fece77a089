`timescale 1ns / 1ps

// real-number model of gs_stage: sampled in phase 1, slew-limited then single-pole settling in phase 2
module gs_stage #(
  parameter real VDD = 1.8,
  parameter real GAIN = 4.0,            // closed-loop gain at the swing of the 1 v step
  parameter real STEP_INPUT_V = 0.25,   // input of the 1 v step
  parameter real CUBIC_PER_V2 = 0.0,    // gain change with the square of the input, zero at the step
  parameter real GBW_HZ = 2.4e6,        // ota gain-bandwidth with its phase 2 load
  parameter real BETA = 0.167,          // feedback factor, cf / (cs + cf + cin)
  parameter real SLEW_V_PER_US = 1.35,  // differential output slew rate
  parameter real OFFSET_V = 0.0,        // input-referred
  parameter real NOISE_VRMS = 0.0,      // input-referred, one draw a sample
  parameter integer SEED = 1,
  parameter real STEP_NS = 5.0
) (
  input  real  inp,
  input  real  inn,
  input  logic phi1,
  input  logic phi2,
  input  logic pd,
  input  logic cfrst,
  output real  outp,
  output real  outn
);

  localparam real PI = 3.141592653589793;
  localparam real TAU_S = 1.0 / (2.0 * PI * BETA * GBW_HZ);
  localparam real SLEW_V_PER_S = SLEW_V_PER_US * 1.0e6;
  localparam real VCM = VDD / 2.0;

  // switch phases as gs_phase derives them, every one gated by pd
  wire sampling   = phi1 & ~pd;
  wire amplifying = phi2 & ~pd & ~cfrst;
  wire resetting  = (phi1 | cfrst) & ~pd;

  integer seed = SEED;
  real sampled = 0.0;
  real vod = 0.0;
  real start = 0.0;
  real target = 0.0;
  real began = 0.0;

  // static transfer, exactly GAIN at the step's swing
  function automatic real transfer(real input_v);
    transfer = GAIN * input_v * (1.0 + CUBIC_PER_V2 * (input_v * input_v - STEP_INPUT_V * STEP_INPUT_V));
  endfunction

  // error slews at the slew rate until it is within the loop's linear range, then decays with tau
  function automatic real approach(real from, real to, real elapsed_s);
    real error, linear, slewing;
    error = to - from;
    linear = SLEW_V_PER_S * TAU_S;
    slewing = (error < 0.0 ? -error : error) > linear ? ((error < 0.0 ? -error : error) - linear) / SLEW_V_PER_S : 0.0;
    if (elapsed_s < slewing)
      approach = from + (error < 0.0 ? -1.0 : 1.0) * SLEW_V_PER_S * elapsed_s;
    else if (slewing > 0.0)
      approach = to - (error < 0.0 ? -1.0 : 1.0) * linear * $exp(-(elapsed_s - slewing) / TAU_S);
    else
      approach = to - error * $exp(-elapsed_s / TAU_S);
  endfunction

  // s1 opens at the end of phase 1; the noise is a unit normal draw at micro resolution
  always @(negedge sampling)
    if (!pd) sampled = inp - inn + NOISE_VRMS * $dist_normal(seed, 0, 1000000) / 1.0e6;

  // cf reset and the output short
  always @(posedge resetting) vod = 0.0;

  always begin
    @(posedge amplifying);
    began = $realtime;
    start = vod;
    target = transfer(sampled + OFFSET_V);
    while (amplifying) begin
      vod = approach(start, target, ($realtime - began) * 1.0e-9);
      #(STEP_NS);
    end
  end

  // outputs clamped to vdd in power-down
  assign outp = pd ? VDD : VCM + vod / 2.0;
  assign outn = pd ? VDD : VCM - vod / 2.0;

endmodule
