`timescale 1ns / 1ps

module channel_model (
    input  real        column_level,
    input  real        column_amplitude,
    input  real        column_frequency,
    input  logic       track,
    input  logic       sample,
    input  logic       clkc,
    input  logic [9:0] b,
    output logic       comp
);

  real out;
  real out_slope;
  real sampled;
  real top;
  real bottom_mean;

  driver_model driver (
      .column_level(column_level),
      .column_amplitude(column_amplitude),
      .column_frequency(column_frequency),
      .track(track),
      .sample(sample),
      .bottom_mean(bottom_mean),
      .out(out),
      .out_slope(out_slope)
  );

  track_model track_path (
      .out(out),
      .out_slope(out_slope),
      .sample(sample),
      .sampled(sampled)
  );

  dac_model dac (
      .sampled(sampled),
      .track(track),
      .b(b),
      .top(top),
      .bottom_mean(bottom_mean)
  );

  comparator_model comparator (
      .top(top),
      .clkc(clkc),
      .comp(comp)
  );

endmodule
