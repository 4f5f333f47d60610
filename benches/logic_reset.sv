`timescale 1ns / 1ps

module logic_reset;

  localparam realtime PERIOD = 12.5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        comp = 1'b0;
  logic        track;
  logic        sample;
  logic        clkc;
  logic [9:0]  b;
  logic [9:0]  code;
  logic        valid;
  logic [23:0] outputs;
  logic [23:0] unknown = '0;
  bit          running = 1'b0;

  sar_control control (.*);

  // Icarus misreads $isunknown of a concatenation, so the outputs are gathered first
  assign outputs = {track, sample, clkc, b, code, valid};

  // the clock holds its level while stopped
  always #(PERIOD / 2) if (running) clk = ~clk;

  always @(posedge clkc) comp <= #0.3 (b > 10'd300);

  // bits seen X or Z in any of the checks
  task automatic look(input string where);
    logic [23:0] now;
    for (int bit_index = 0; bit_index < 24; bit_index++)
      now[bit_index] = outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1;
    if (now != '0)
      $display("unknown after reset, %s: track %b sample %b clkc %b b %b code %b valid %b",
               where, track, sample, clkc, b, code, valid);
    unknown |= now;
  endtask

  task automatic hold_running(input string where);
    repeat (2) begin
      @(posedge clk) #1 look({where, ", clock high"});
      @(negedge clk) #1 look({where, ", clock low"});
    end
  endtask

  task automatic start_clock;
    running = 1'b1;
    #(PERIOD);
  endtask

  initial begin
    // before any clock edge, the clock stopped low since time 0
    #2 rst_n = 1'b0;
    #0.1 look("before any clock edge");
    #10 look("before any clock edge, 10 ns on");

    // clock running
    start_clock();
    hold_running("clock running");
    #2 rst_n = 1'b1;

    // clock stopped high in cycle 8 of the second conversion
    repeat (16 + 9) @(posedge clk);
    #1 running = 1'b0;
    #2 rst_n = 1'b0;
    #0.1 look("clock stopped high");
    #20 look("clock stopped high, 20 ns on");
    rst_n = 1'b1;
    #5 look("clock stopped high, reset released");
    start_clock();

    // clock stopped low in cycle 9 of the second conversion, with clkc high
    repeat (16 + 9) @(posedge clk);
    @(negedge clk) #1 running = 1'b0;
    #2 rst_n = 1'b0;
    #0.1 look("clock stopped low");
    #20 look("clock stopped low, 20 ns on");
    start_clock();
    hold_running("clock restarted in reset");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
