`timescale 1ns / 1ps

module activity_bench;

  localparam realtime PERIOD = 12.5;

  // ideal driver about 0.3 V and the DAC's span, as in the logic bench
  localparam real CENTRE = 0.3;
  localparam real DRIVER_C0 = 0.6;
  localparam real DRIVER_C1 = -2.0;
  localparam real VREFN = 0.3;
  localparam real VREFP = 0.9;
  localparam real LSB = (VREFP - VREFN) / 1024.0;
  localparam real SAMPLED_GAIN = 1023.0 / 1024.0;
  localparam real SPAN_LOW = 0.15;
  localparam real SPAN_HIGH = 0.45;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       comp;
  logic       track;
  logic       sample;
  logic       clkc;
  logic [9:0] b;
  logic [9:0] code;
  logic       valid;

  real column_level = CENTRE;
  real column_amplitude = 0.0;
  real column_frequency = 0.0;

  string       sdf;
  string       vcd;
  int          conversions = 100;
  int unsigned state = 1;
  real         sampled_level;
  bit          checking = 1'b0;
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

  always #(PERIOD / 2) clk = ~clk;

  function automatic int ideal_code(input real level);
    int position;
    position = int'($floor(SAMPLED_GAIN * (DRIVER_C0 + DRIVER_C1 * (level - CENTRE) - VREFN) / LSB));
    ideal_code = position < 0 ? 0 : (position > 1023 ? 1023 : position);
  endfunction

  always @(negedge sample) sampled_level = column_level;

  // The quiet channel decides every bit exactly, so the netlist must give the ideal code. The code
  // is read 2 ns after valid rises, where the netlist's own delays have settled it.
  always @(posedge valid) begin
    #2;
    if (checking) begin
      conversions_checked++;
      if (code !== ideal_code(sampled_level)) begin
        failures++;
        $display("failure at %.2f ns: level %.6f V gave code %b, expected %0d",
                 $realtime, sampled_level, code, ideal_code(sampled_level));
      end
    end
  end

  // conversion k samples the level set in the middle of conversion k - 1
  task automatic convert;
    state = state * 32'd1664525 + 32'd1013904223;
    column_level = SPAN_LOW + (SPAN_HIGH - SPAN_LOW) * real'(state) / 4294967296.0;
    repeat (16) @(posedge clk);
    #1;
  endtask

  initial begin
    if ($value$plusargs("sdf=%s", sdf))
      $sdf_annotate(sdf, control);
    if (!$value$plusargs("vcd=%s", vcd))
      $fatal(1, "activity_bench: +vcd is not given");
    void'($value$plusargs("conversions=%d", conversions));

    // reset, on to cycle 8 of the dummy conversion, and two conversions before the record
    #2 rst_n = 1'b0;
    #18 rst_n = 1'b1;
    repeat (9) @(posedge clk);
    #1;
    repeat (2) convert();

    // every conversion in the record is checked
    $dumpfile(vcd);
    $dumpvars(0, control);
    checking = 1'b1;
    repeat (conversions) convert();
    $dumpflush;

    $display("conversions_checked = %0d", conversions_checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
