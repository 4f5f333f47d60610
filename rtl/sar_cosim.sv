module sar_cosim (
    input  logic [2:0]  inputs,
    output logic [23:0] outputs
);

  logic       track;
  logic       sample;
  logic       clkc;
  logic [9:0] b;
  logic [9:0] code;
  logic       valid;

  // vlnggen reorders the ports of the top module, so they travel as one
  // vector each way. d_cosim port 0 is the most significant bit
  sar_control control (
      .clk   (inputs[0]),
      .rst_n (inputs[1]),
      .comp  (inputs[2]),
      .track (track),
      .sample(sample),
      .clkc  (clkc),
      .b     (b),
      .code  (code),
      .valid (valid)
  );

  assign outputs = {track, sample, clkc, b, code, valid};

endmodule
