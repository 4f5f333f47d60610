`timescale 1ns / 1ps

module dac_model (
    input  real        sampled,
    input  logic       track,
    input  logic [9:0] b,
    output real        top,
    output real        bottom_mean
);

  real vrefp = 0.9;
  real vrefn = 0.3;
  real vcm = 0.6;

  // C_dac / (C_dac + C_top), and the top plate's step when its switch opens, a parabola in the
  // sampled value about vcm
  real attenuation = 1.0;
  real top_step = 0.0;
  real top_step_slope = 0.0;
  real top_step_curve = 0.0;
  real step;

  initial begin
    void'($value$plusargs("vrefp=%f", vrefp));
    void'($value$plusargs("vrefn=%f", vrefn));
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("dac_attenuation=%f", attenuation));
    void'($value$plusargs("top_step=%f", top_step));
    void'($value$plusargs("top_step_slope=%f", top_step_slope));
    void'($value$plusargs("top_step_curve=%f", top_step_curve));
  end

  // binary weights and one dummy unit on vrefn
  function automatic real pattern_volts(input logic [9:0] bits);
    pattern_volts = vrefn + (vrefp - vrefn) * real'(bits) / 1024.0;
  endfunction

  // The dummy unit holds vrefn while the others sample, so it adds (sampled - vrefn) / 1024 to the
  // top plate's charge balance, a gain of 1023/1024 from the sampled value to the pattern.
  always @(b or sampled or track) begin
    bottom_mean = pattern_volts(b);
    step = top_step + top_step_slope * (sampled - vcm) + top_step_curve * (sampled - vcm) ** 2;
    top = vcm + step + attenuation * (pattern_volts(b) - sampled + (sampled - vrefn) / 1024.0);
  end

endmodule
