module sar_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       track,
    output logic       sample,
    output logic       clkc,
    output logic [9:0] b,
    output logic [9:0] code,
    output logic       valid
);

  localparam logic [9:0] MID_SCALE = 10'b10_0000_0000;

  logic [3:0] cycle;
  logic [3:0] next_cycle;
  logic       fire;
  logic       track_rise;
  logic       track_fall;
  logic [9:0] trial;
  logic [9:0] decided;

  assign next_cycle = cycle + 4'd1;

  // bit under trial, valid while fire is high (cycles 5 to 14)
  assign trial = fire ? 10'b10_0000_0000 >> (cycle - 4'd5) : 10'b0;

  // a high comp means the DAC is above the input and drops the trial bit
  assign decided = comp ? b & ~trial : b;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      // held in cycle 15, so the first edge after release opens cycle 0
      cycle      <= 4'd15;
      track_rise <= 1'b0;
      sample     <= 1'b0;
      fire       <= 1'b0;
      b          <= MID_SCALE;
      code       <= 10'b0;
      valid      <= 1'b0;
    end else begin
      cycle      <= next_cycle;
      track_rise <= (next_cycle <= 4'd3);
      sample     <= (next_cycle <= 4'd3 || next_cycle == 4'd15);
      fire       <= (next_cycle >= 4'd5 && next_cycle <= 4'd14);
      valid      <= (next_cycle == 4'd15);

      if (fire && cycle != 4'd14)
        b <= decided | (trial >> 1);
      else
        b <= MID_SCALE;

      if (next_cycle == 4'd15)
        code <= decided;
    end
  end

  // track opens on the rising edge of cycle 0 and closes on the falling edge
  // of cycle 4, so a falling-edge copy of track_rise is ored in
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      track_fall <= 1'b0;
    else
      track_fall <= track_rise;
  end

  assign track = track_rise | track_fall;

  // comparator strobe on the low phase of cycles 5 to 14. fire changes just
  // after the rising edge, while the inverted clock is already low, so the
  // gate cannot glitch
  assign clkc = fire & ~clk;

endmodule
