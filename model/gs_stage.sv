`timescale 1ns / 1ps

// real-number model of gs_stage: sampled in phase 1, slew-limited then single-pole settling in phase 2
module gs_stage #(
  parameter real VDD = 1.8,
  parameter real GAIN = 4.0,            // closed-loop gain at gain 4, at the swing of the 1 v step
  parameter real GAIN_1 = 1.0,          // the other settings, each at its own 1 v step
  parameter real GAIN_2 = 2.0,
  parameter real GAIN_8 = 8.0,
  parameter real STEP_INPUT_V = 0.25,   // input of the 1 v step
  parameter real CUBIC_PER_V2 = 0.0,    // gain change with the square of the input, zero at the step
  parameter real GBW_HZ = 2.4e6,        // ota gain-bandwidth with its phase 2 load
  parameter real BETA = 0.167,          // feedback factor at gain 4, cf / (cs + cf + cin)
  parameter real BETA_1 = 0.36,
  parameter real BETA_2 = 0.27,
  parameter real BETA_8 = 0.09,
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
  input  logic [1:0] gain,
  output real  outp,
  output real  outn
);

  localparam real PI = 3.141592653589793;
  localparam real SLEW_V_PER_S = SLEW_V_PER_US * 1.0e6;
  localparam real VCM = VDD / 2.0;

  // settings of the gain pins, 00 to 11 for 1, 2, 4 and 8; they change only in power-down
  function automatic real pick(real one, real two, real four, real eight);
    case (gain)
      2'b00:   pick = one;
      2'b01:   pick = two;
      2'b11:   pick = eight;
      default: pick = four;
    endcase
  endfunction

  function automatic real nominal();
    nominal = pick(1.0, 2.0, 4.0, 8.0);
  endfunction

  function automatic real tau_s();
    tau_s = 1.0 / (2.0 * PI * pick(BETA_1, BETA_2, BETA, BETA_8) * GBW_HZ);
  endfunction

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

  // static transfer, exactly the setting's gain at its 1 v step. The curvature comes from the
  // output swing, so at the other settings it is scaled to the same output.
  function automatic real transfer(real input_v);
    real step, cubic;
    step = STEP_INPUT_V * 4.0 / nominal();
    cubic = CUBIC_PER_V2 * (nominal() / 4.0) * (nominal() / 4.0);
    transfer = pick(GAIN_1, GAIN_2, GAIN, GAIN_8) * input_v * (1.0 + cubic * (input_v * input_v - step * step));
  endfunction

  // error slews at the slew rate until it is within the loop's linear range, then decays with tau
  function automatic real approach(real from, real to, real elapsed_s);
    real error, linear, slewing;
    real tau;
    tau = tau_s();
    error = to - from;
    linear = SLEW_V_PER_S * tau;
    slewing = (error < 0.0 ? -error : error) > linear ? ((error < 0.0 ? -error : error) - linear) / SLEW_V_PER_S : 0.0;
    if (elapsed_s < slewing)
      approach = from + (error < 0.0 ? -1.0 : 1.0) * SLEW_V_PER_S * elapsed_s;
    else if (slewing > 0.0)
      approach = to - (error < 0.0 ? -1.0 : 1.0) * linear * $exp(-(elapsed_s - slewing) / tau);
    else
      approach = to - error * $exp(-elapsed_s / tau);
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
