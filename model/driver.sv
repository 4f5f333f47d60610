`timescale 1ns / 1ps

module driver_model (
    input  real  column_level,
    input  real  column_amplitude,
    input  real  column_frequency,
    input  logic track,
    input  logic sample,
    input  real  bottom_mean,
    output real  out,
    output real  out_slope
);

  import noise_source::*;

  localparam real TWO_PI = 6.283185307179586;

  // static transfer, out = c0 + c1 u + c2 u^2 + c3 u^3 with u = column - 0.3 V
  real c0 = 0.6;
  real c1 = -2.0;
  real c2 = 0.0;
  real c3 = 0.0;

  // large-signal recovery: slew rates in V/ns, time constants in ns
  real slew_rise = 1.0;
  real slew_fall = 1.0;
  real tau_rise = 1.0;
  real tau_fall = 1.0;

  // share of the step towards the bottom plates' mean when the track switches close
  real kick = 0.0;

  real noise_rms = 0.0;
  int unsigned seed = 1;
  int unsigned state;

  real level = 0.3;
  real start_time = 0.0;
  real start_error = 0.0;

  initial begin
    void'($value$plusargs("driver_c0=%f", c0));
    void'($value$plusargs("driver_c1=%f", c1));
    void'($value$plusargs("driver_c2=%f", c2));
    void'($value$plusargs("driver_c3=%f", c3));
    void'($value$plusargs("driver_slew_rise=%f", slew_rise));
    void'($value$plusargs("driver_slew_fall=%f", slew_fall));
    void'($value$plusargs("driver_tau_rise=%f", tau_rise));
    void'($value$plusargs("driver_tau_fall=%f", tau_fall));
    void'($value$plusargs("driver_kick=%f", kick));
    void'($value$plusargs("driver_noise=%f", noise_rms));
    void'($value$plusargs("seed=%d", seed));
    state = seeded(seed, 1);
  end

  // the loop answers a moving input with about its small-signal time constant as a delay
  function automatic real column_at(input real time_ns);
    real delayed;
    delayed = time_ns - 0.5 * (tau_rise + tau_fall);
    column_at = level
        + column_amplitude * $sin(TWO_PI * column_frequency * delayed * 1e-9);
  endfunction

  function automatic real column_slope_at(input real time_ns);
    real delayed;
    delayed = time_ns - 0.5 * (tau_rise + tau_fall);
    column_slope_at = column_amplitude * TWO_PI * column_frequency * 1e-9
        * $cos(TWO_PI * column_frequency * delayed * 1e-9);
  endfunction

  function automatic real transfer(input real column);
    real u;
    u = column - 0.3;
    transfer = c0 + u * (c1 + u * (c2 + u * c3));
  endfunction

  function automatic real transfer_slope(input real column);
    real u;
    u = column - 0.3;
    transfer_slope = c1 + u * (2.0 * c2 + 3.0 * u * c3);
  endfunction

  // error against the target, slewing down to slew * tau and then decaying with tau
  function automatic real recovery(input real error, input real elapsed);
    real slew;
    real tau;
    real knee;
    real slewing;
    slew = error < 0.0 ? slew_rise : slew_fall;
    tau = error < 0.0 ? tau_rise : tau_fall;
    knee = slew * tau;
    if ($abs(error) <= knee) begin
      recovery = error * $exp(-elapsed / tau);
    end else begin
      slewing = ($abs(error) - knee) / slew;
      if (elapsed < slewing)
        recovery = error - (error < 0.0 ? -1.0 : 1.0) * slew * elapsed;
      else
        recovery = (error < 0.0 ? -knee : knee) * $exp(-(elapsed - slewing) / tau);
    end
  endfunction

  function automatic real recovery_slope(input real error, input real elapsed);
    real step;
    step = 1e-3;
    recovery_slope = (recovery(error, elapsed + step) - recovery(error, elapsed)) / step;
  endfunction

  function automatic real target_at(input real time_ns);
    target_at = transfer(column_at(time_ns));
  endfunction

  function automatic real output_at(input real time_ns);
    output_at = target_at(time_ns) + recovery(start_error, time_ns - start_time);
  endfunction

  // a new level is a step of the target
  always @(column_level) begin : new_level
    real previous;
    previous = output_at($realtime);
    level = column_level;
    start_error = previous - target_at($realtime);
    start_time = $realtime;
    out = output_at($realtime);
  end

  // charge sharing with the bottom plates when the track switches close
  always @(posedge track) begin : track_edge
    real previous;
    previous = output_at($realtime);
    start_error = previous + kick * (bottom_mean - previous) - target_at($realtime);
    start_time = $realtime;
    out = output_at($realtime);
  end

  // value and slope at the sampling instant, with the loop's own noise
  always @(negedge sample) begin : sampling
    real draw;
    gaussian(state, draw);
    out_slope = transfer_slope(column_at($realtime)) * column_slope_at($realtime)
        + recovery_slope(start_error, $realtime - start_time);
    out = output_at($realtime) + noise_rms * draw;
  end

endmodule
