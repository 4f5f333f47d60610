`timescale 1ns / 1ps

module model_bench;

  localparam realtime PERIOD = 12.5;
  localparam realtime CONVERSION = 16 * PERIOD;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       comp;
  logic       track;
  logic       sample;
  logic       clkc;
  logic [9:0] b;
  logic [9:0] code;
  logic       valid;

  real column_level = 0.3;
  real column_amplitude = 0.0;
  real column_frequency = 0.0;

  string mode = "levels";
  string record = "codes.txt";
  string thresholds = "";
  int    points = 8;
  int    bin = 1021;
  real   level_first = 0.155;
  real   level_last = 0.445;
  real   amplitude = 0.1;
  int    file;
  int    threshold_file = 0;
  int    seen = 0;
  real   threshold;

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

  always #(PERIOD / 2) clk = ~clk;

  // The pattern, in LSB, at which the last trial's decision would turn. The top plate moves by
  // the attenuation times the pattern, so the trial's distance from the turn scales back to it.
  always @(posedge clkc)
    threshold = real'(b) - (channel.top - channel.comparator.vcm - channel.comparator.offset)
        / (channel.dac.attenuation * (channel.dac.vrefp - channel.dac.vrefn) / 1024.0);

  // the first code after reset is a dummy conversion
  always @(posedge valid) begin
    if (seen > 0) begin
      $fdisplay(file, "%0d", code);
      if (threshold_file != 0)
        $fdisplay(threshold_file, "%.4f", threshold);
    end
    seen++;
  end

  initial begin
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("record=%s", record));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("bin=%d", bin));
    void'($value$plusargs("level_first=%f", level_first));
    void'($value$plusargs("level_last=%f", level_last));
    void'($value$plusargs("level=%f", column_level));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("thresholds=%s", thresholds));
    file = $fopen(record, "w");
    if (file == 0)
      $fatal(1, "model_bench: cannot write %s", record);
    if (thresholds != "") begin
      threshold_file = $fopen(thresholds, "w");
      if (threshold_file == 0)
        $fatal(1, "model_bench: cannot write %s", thresholds);
    end

    // reset low from 2 to 20 ns, as in the channel's conversion deck
    #2 rst_n = 1'b0;
    #18 rst_n = 1'b1;

    // A new level arrives in the middle of the conversion before its own. A coherent tone has
    // bin cycles in points conversions.
    if (mode == "levels") begin
      column_level = level_first;
      #(305 - 20);
      for (int index = 1; index < points; index++) begin
        column_level = level_first + index * (level_last - level_first) / (points - 1);
        #(CONVERSION);
      end
    end else if (mode == "tone") begin
      column_amplitude = amplitude;
      column_frequency = real'(bin) / real'(points) / (CONVERSION * 1e-9);
    end else begin
      $fatal(1, "model_bench: no mode %s", mode);
    end

    wait (seen == points + 1);
    $fclose(file);
    if (threshold_file != 0)
      $fclose(threshold_file);
    $display("model_bench: %0d codes in %s", points, record);
    $finish;
  end

endmodule
