`timescale 1ns / 1ps

module sar_control_tb;

  localparam realtime PERIOD = 12.5;
  localparam realtime SETTLE = 3.0;
  localparam logic [9:0] MID_SCALE = 10'b10_0000_0000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       comp = 1'b0;
  logic       track;
  logic       sample;
  logic       clkc;
  logic [9:0] b;
  logic [9:0] code;
  logic       valid;
  logic [23:0] outputs;

  int unsigned target = 0;
  int unsigned held_code = 0;
  int          clkc_pulses = 0;
  int          track_rises = 0;
  int          passed = 0;
  int          failed = 0;

  sar_control dut (.*);

  // Icarus 13 misreads $isunknown of a concatenation, so the outputs are
  // gathered into one vector first
  assign outputs = {track, sample, clkc, b, code, valid};

  always #(PERIOD / 2) clk = ~clk;

  // the comparator decides on the rising edge of clkc and holds its decision
  // through reset, as its set-reset latch does
  always @(posedge clkc) comp <= #0.3 (b > target);

  always @(posedge clkc) clkc_pulses++;
  always @(posedge track) track_rises++;

  always @(b)
    if (clkc === 1'b1)
      fail($sformatf("b moved to %b while clkc was high", b));

  task automatic fail(input string what);
    failed++;
    $display("FAIL at %.3f ns: %s", $realtime, what);
  endtask

  task automatic expect_equal(input string name, input int unsigned seen, input int unsigned wanted);
    if (seen === wanted)
      passed++;
    else
      fail($sformatf("%s is %0d, expected %0d", name, seen, wanted));
  endtask

  task automatic expect_known(input string where);
    if (!$isunknown(outputs))
      passed++;
    else
      fail($sformatf("%s: X or Z on an output (track %b sample %b clkc %b b %b code %b valid %b)",
                     where, track, sample, clkc, b, code, valid));
  endtask

  task automatic expect_reset(input string where);
    expect_known(where);
    expect_equal({where, " track"}, track, 0);
    expect_equal({where, " sample"}, sample, 0);
    expect_equal({where, " clkc"}, clkc, 0);
    expect_equal({where, " b"}, b, MID_SCALE);
    expect_equal({where, " code"}, code, 0);
    expect_equal({where, " valid"}, valid, 0);
  endtask

  // trial pattern of cycle 5 to 14: the bits decided so far, which are the
  // input's own bits above the trial bit, and the trial bit set
  function automatic int unsigned trial_pattern(input int cycle, input int unsigned value);
    int position = 14 - cycle;
    return ((value >> (position + 1)) << (position + 1)) | (1 << position);
  endfunction

  task automatic expect_cycle(input int cycle, input bit low_phase, input int unsigned value);
    string where = $sformatf("cycle %0d %s", cycle, low_phase ? "low" : "high");
    bit    trial = cycle >= 5 && cycle <= 14;

    expect_known(where);
    expect_equal({where, " track"}, track, cycle <= 3 || (cycle == 4 && !low_phase));
    expect_equal({where, " sample"}, sample, cycle <= 3 || cycle == 15);
    expect_equal({where, " clkc"}, clkc, trial && low_phase);
    expect_equal({where, " valid"}, valid, cycle == 15);
    expect_equal({where, " b"}, b, trial ? trial_pattern(cycle, value) : MID_SCALE);
    expect_equal({where, " code"}, code, cycle == 15 ? value : held_code);
  endtask

  // one conversion, entered in the low phase before its cycle 0
  task automatic convert(input int unsigned value);
    target = value;
    clkc_pulses = 0;
    track_rises = 0;

    for (int cycle = 0; cycle < 16; cycle++) begin
      @(posedge clk);
      #SETTLE expect_cycle(cycle, 1'b0, value);
      @(negedge clk);
      #SETTLE expect_cycle(cycle, 1'b1, value);
    end

    expect_equal($sformatf("clkc pulses for %0d", value), clkc_pulses, 10);
    expect_equal($sformatf("track pulses for %0d", value), track_rises, 1);
    held_code = value;
  endtask

  task automatic hold_reset(input int cycles);
    for (int count = 0; count < cycles; count++) begin
      @(posedge clk);
      #SETTLE expect_reset("reset, clock high");
      @(negedge clk);
      #SETTLE expect_reset("reset, clock low");
    end
  endtask

  int unsigned inputs[$];
  int unsigned seed = 32'h1234_5678;

  initial begin
    // reset asserted between clock edges, before the first rising edge
    #2 rst_n = 1'b0;
    #0.1 expect_reset("reset, before any clock edge");
    hold_reset(3);
    #1 rst_n = 1'b1;

    // dummy conversion after reset
    convert(10'd700);

    inputs = '{0, 1, 2, 511, 512, 513, 1021, 1022, 1023, 341, 682};
    for (int position = 0; position < 10; position++) begin
      inputs.push_back(1 << position);
      inputs.push_back(1023 - (1 << position));
    end
    for (int count = 0; count < 12; count++) begin
      seed = seed * 1103515245 + 12345;
      inputs.push_back((seed >> 16) & 1023);
    end
    foreach (inputs[index])
      convert(inputs[index]);

    // reset in the middle of a trial, away from any clock edge
    target = 300;
    repeat (9) @(posedge clk);
    #4 rst_n = 1'b0;
    #0.1 expect_reset("reset during a conversion");
    hold_reset(2);
    #1 rst_n = 1'b1;
    held_code = 0;
    convert(10'd300);
    convert(10'd1023);

    $display("sar_control_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #100us;
    fail("no end of test after 100 us");
    $display("sar_control_tb: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
