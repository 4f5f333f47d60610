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
  logic [3:0] count;
  logic [3:0] next_count;
  logic       fire;
  logic       track_rise;
  logic       track_fall;
  logic [9:0] trial;
  logic [9:0] decided;
  logic [9:0] next_b;
  logic [4:0] upper_b;
  logic [4:0] lower_b;
  logic       phase_load;
  logic       phase_clock;
  logic       upper_load;
  logic       upper_clock;
  logic       lower_load;
  logic       lower_clock;
  logic       code_load;
  logic       code_clock;

  function automatic logic [3:0] gray(input logic [3:0] number);
    gray = number ^ (number >> 1);
  endfunction

  // The cycle counter runs in Gray code, so one of its bits toggles on each edge instead of
  // two on average. The trial bits and the gate enables compare the count with a constant.
  assign cycle      = {count[3], ^count[3:2], ^count[3:1], ^count};
  assign next_cycle = cycle + 4'd1;
  assign next_count = gray(next_cycle);

  // bit under trial, one-hot in cycles 5 to 14, where fire is high
  for (genvar index = 0; index < 10; index++) begin : trial_decode
    assign trial[index] = (count == gray(4'(14 - index)));
  end

  // a high comp means the DAC is above the input and drops the trial bit
  assign decided = comp ? b & ~trial : b;

  // the next trial bit, or mid-scale after the last decision
  assign next_b = count != gray(4'd14) ? decided | (trial >> 1) : MID_SCALE;

  // Every register but the counter and track_fall sits behind a clock gate that passes only the
  // edges on which it can change: the phase outputs on the edges that open cycles 0, 4, 5 and
  // 15, the upper half of b on those that end cycles 5 to 9 and 14, the lower half on those that
  // end cycles 9 to 14, and the code on the edge that ends cycle 14.
  assign phase_load = (count == gray(4'd3) || count == gray(4'd4) || count == gray(4'd14)
                       || count == gray(4'd15));
  assign upper_load = (count == gray(4'd5) || count == gray(4'd6) || count == gray(4'd7)
                       || count == gray(4'd8) || count == gray(4'd9) || count == gray(4'd14));
  assign lower_load = (count == gray(4'd9) || count == gray(4'd10) || count == gray(4'd11)
                       || count == gray(4'd12) || count == gray(4'd13) || count == gray(4'd14));
  assign code_load  = (count == gray(4'd14));

  sg13g2_lgcp_1 phase_gate (
      .CLK (clk),
      .GATE(phase_load),
      .GCLK(phase_clock)
  );

  sg13g2_lgcp_1 upper_gate (
      .CLK (clk),
      .GATE(upper_load),
      .GCLK(upper_clock)
  );

  sg13g2_lgcp_1 lower_gate (
      .CLK (clk),
      .GATE(lower_load),
      .GCLK(lower_clock)
  );

  sg13g2_lgcp_1 code_gate (
      .CLK (clk),
      .GATE(code_load),
      .GCLK(code_clock)
  );

  // cycle counter, held in cycle 15 by reset, so the first edge after release opens cycle 0
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= gray(4'd15);
    else
      count <= next_count;
  end

  always_ff @(posedge phase_clock or negedge rst_n) begin
    if (!rst_n) begin
      track_rise <= 1'b0;
      sample     <= 1'b0;
      fire       <= 1'b0;
      valid      <= 1'b0;
    end else begin
      track_rise <= (next_cycle <= 4'd3);
      sample     <= (next_cycle <= 4'd3 || next_cycle == 4'd15);
      fire       <= (next_cycle >= 4'd5 && next_cycle <= 4'd14);
      valid      <= (next_cycle == 4'd15);
    end
  end

  // the halves of b are kept apart because Verilator takes one register on two clocks as a
  // multiple driver
  always_ff @(posedge upper_clock or negedge rst_n) begin
    if (!rst_n)
      upper_b <= MID_SCALE[9:5];
    else
      upper_b <= next_b[9:5];
  end

  always_ff @(posedge lower_clock or negedge rst_n) begin
    if (!rst_n)
      lower_b <= MID_SCALE[4:0];
    else
      lower_b <= next_b[4:0];
  end

  assign b = {upper_b, lower_b};

  always_ff @(posedge code_clock or negedge rst_n) begin
    if (!rst_n)
      code <= 10'b0;
    else
      code <= decided;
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

// Icarus and Verilator have no model of the kit's integrated clock gate, so this one stands in for
// it. Synthesis takes the cell from the Liberty.
`ifndef SYNTHESIS
module sg13g2_lgcp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

  logic enable;

  always_latch begin
    if (!CLK)
      enable = GATE;
  end

  assign GCLK = CLK & enable;

endmodule
`endif
