`timescale 1ns / 1ps

module logic_bench;

  localparam realtime PERIOD = 12.5;
  localparam logic [9:0] MID_SCALE = 10'b10_0000_0000;
  localparam logic [23:0] RESET_OUTPUTS = {3'b000, MID_SCALE, 10'd0, 1'b0};

  // ideal driver about 0.3 V and the DAC's span
  localparam real CENTRE = 0.3;
  localparam real DRIVER_C0 = 0.6;
  localparam real DRIVER_C1 = -2.0;
  localparam real VREFN = 0.3;
  localparam real VREFP = 0.9;
  localparam real LSB = (VREFP - VREFN) / 1024.0;
  localparam real BOLTZMANN = 1.380649e-23;

  localparam real SPAN_LOW = 0.15;
  localparam real SPAN_HIGH = 0.45;
  localparam int RANDOM_LEVELS = 120;

  // A code can miss the ideal one by the noise at any of its ten decisions. Each decision sees one
  // comparator draw on top of the sample's driver and kT/C draws, so the error there is gaussian
  // with their root sum of squares, and the tolerance is 5 such sigmas rounded up to whole codes
  // about the quantized ideal code. A draw passes 5 sigma with probability 5.7e-7, a chance of 9e-4
  // over the run's fewer than 1,500 decisions for any seed, and the fixed seed repeats the draws.
  localparam real SIGMAS = 5.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        comp;
  logic        track;
  logic        sample;
  logic        clkc;
  logic [9:0]  b;
  logic [9:0]  code;
  logic        valid;
  logic [23:0] outputs;

  real column_level = CENTRE;
  real column_amplitude = 0.0;
  real column_frequency = 0.0;

  real         driver_noise;
  real         comparator_noise;
  real         dac_farad;
  real         kelvin;
  int unsigned seed;
  real         sigma_lsb;
  int          tolerance;

  real         levels[$];
  real         sampled_level;
  bit          level_sampled = 1'b0;
  bit          dummy = 1'b1;
  real         drawn_level;
  int unsigned state;
  int          conversions_expected = 0;
  int          conversions_checked = 0;
  int          failures = 0;

  sar_control control (.*);

  channel_model channel (
      .column_level(column_level),
      .column_amplitude(column_amplitude),
      .column_frequency(column_frequency),
      .track(track),
      .sample(sample),
      .clkc(clkc),
      .b(b),
      .comp(comp)
  );

  // Icarus misreads $isunknown of a concatenation, so the outputs are gathered first
  assign outputs = {track, sample, clkc, b, code, valid};

  always #(PERIOD / 2) clk = ~clk;

  // Transfer of the ideal channel, in LSB above vrefn. The DAC's dummy unit holds vrefn while the
  // other 1023 sample, so the sampled value reaches the pattern with a gain of 1023/1024.
  localparam real SAMPLED_GAIN = 1023.0 / 1024.0;

  function automatic real ideal_position(input real level);
    ideal_position = SAMPLED_GAIN * (DRIVER_C0 + DRIVER_C1 * (level - CENTRE) - VREFN) / LSB;
  endfunction

  function automatic real level_at(input real position);
    level_at = CENTRE + (VREFN + position * LSB / SAMPLED_GAIN - DRIVER_C0) / DRIVER_C1;
  endfunction

  function automatic int clip(input int value);
    clip = value < 0 ? 0 : (value > 1023 ? 1023 : value);
  endfunction

  task automatic random_level(output real level);
    state = state * 32'd1664525 + 32'd1013904223;
    level = SPAN_LOW + (SPAN_HIGH - SPAN_LOW) * real'(state) / 4294967296.0;
  endtask

  task automatic fail(input string what);
    failures++;
    $display("failure at %.2f ns: %s", $realtime, what);
  endtask

  task automatic required(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "logic_bench: +%s is not given", name);
  endtask

  // the level is the one in force when sample falls, which is when the model samples
  always @(negedge sample) begin
    sampled_level = column_level;
    level_sampled = 1'b1;
  end

  // a reset drops the conversion under way, and the first one after it is a dummy
  always @(negedge rst_n) begin
    level_sampled = 1'b0;
    dummy = 1'b1;
  end

  // The tolerance is applied before clipping, so a level beyond the span must give exactly 0 or
  // 1023.
  always @(posedge valid) begin : check
    int position;
    int low;
    int high;
    if (!level_sampled) begin
      fail("valid rose without a sample before it");
    end else if (dummy) begin
      dummy = 1'b0;
    end else begin
      position = int'($floor(ideal_position(sampled_level)));
      low = clip(position - tolerance);
      high = clip(position + tolerance);
      conversions_checked++;
      if ($isunknown(code) || code < low || code > high)
        fail($sformatf("level %.6f V gave code %0d, expected %0d (%0d to %0d accepted)",
                       sampled_level, code, clip(position), low, high));
    end
    level_sampled = 1'b0;
  end

  // conversion k samples the level set in the middle of conversion k - 1
  task automatic convert(input real level);
    column_level = level;
    repeat (16) @(posedge clk);
    #1;
  endtask

  // on to cycle 8 of the dummy conversion
  task automatic release_reset;
    rst_n = 1'b1;
    repeat (9) @(posedge clk);
    #1;
  endtask

  task automatic finish_conversions;
    repeat (16) @(posedge clk);
    #1;
  endtask

  task automatic expect_reset(input string where);
    if (outputs !== RESET_OUTPUTS)
      fail($sformatf("%s: track %b sample %b clkc %b b %b code %b valid %b against the reset values",
                     where, track, sample, clkc, b, code, valid));
  endtask

  initial begin
    required("driver_noise", driver_noise);
    required("comparator_noise", comparator_noise);
    required("dac_farad", dac_farad);
    required("kelvin", kelvin);
    if (!$value$plusargs("seed=%d", seed))
      $fatal(1, "logic_bench: +seed is not given");
    state = seed;

    sigma_lsb = $sqrt(driver_noise ** 2 + comparator_noise ** 2 + BOLTZMANN * kelvin / dac_farad) / LSB;
    tolerance = int'($ceil(SIGMAS * sigma_lsb));
    $display("noise %.3f LSB rms at a decision, tolerance %0d codes (%.1f sigma)",
             sigma_lsb, tolerance, SIGMAS);

    // span ends, beyond them, and both sides of each major carry
    levels = '{SPAN_LOW, SPAN_HIGH, SPAN_LOW - 0.01, SPAN_HIGH + 0.01};
    for (int j = 1; j <= 9; j++) begin
      levels.push_back(level_at((1 << j) - 0.25));
      levels.push_back(level_at((1 << j) + 0.25));
    end
    for (int count = 0; count < RANDOM_LEVELS / 2; count++) begin
      random_level(drawn_level);
      levels.push_back(drawn_level);
    end

    // reset low from 2 to 20 ns
    column_level = levels[0];
    #2 rst_n = 1'b0;
    #18 release_reset();
    foreach (levels[index])
      convert(levels[index]);
    conversions_expected += levels.size();

    // reset in the low phase of cycle 8, with clkc high, of a conversion that has sampled
    convert(level_at(700.5));
    #7 rst_n = 1'b0;
    #0.1 expect_reset("reset during a conversion");
    repeat (2) begin
      @(posedge clk) #1 expect_reset("reset held, clock high");
      @(negedge clk) #1 expect_reset("reset held, clock low");
    end
    #2 release_reset();

    levels = '{level_at(511.5), level_at(512.5), level_at(700.5)};
    for (int count = 0; count < RANDOM_LEVELS - RANDOM_LEVELS / 2; count++) begin
      random_level(drawn_level);
      levels.push_back(drawn_level);
    end
    foreach (levels[index])
      convert(levels[index]);
    conversions_expected += levels.size();
    finish_conversions();
    if (conversions_checked != conversions_expected)
      fail($sformatf("%0d codes checked of %0d levels", conversions_checked, conversions_expected));

    $display("conversions_checked = %0d", conversions_checked);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #100us;
    fail("no end of the run after 100 us");
    $display("conversions_checked = %0d", conversions_checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
