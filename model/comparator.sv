`timescale 1ns / 1ps

module comparator_model (
    input  real  top,
    input  logic clkc,
    output logic comp
);

  import noise_source::*;

  real vcm = 0.6;
  real offset = 0.0;
  real noise_rms = 0.0;
  real decision_ns = 1.0;
  int unsigned seed = 1;
  int unsigned state;

  initial begin
    void'($value$plusargs("vcm=%f", vcm));
    void'($value$plusargs("comparator_offset=%f", offset));
    void'($value$plusargs("comparator_noise=%f", noise_rms));
    void'($value$plusargs("comparator_decision_ns=%f", decision_ns));
    void'($value$plusargs("seed=%d", seed));
    state = seeded(seed, 3);
    comp = 1'b0;
  end

  // offset is the top plate's level against vcm at which the decision turns
  always @(posedge clkc) begin : decision
    real draw;
    gaussian(state, draw);
    comp <= #(decision_ns) (top - vcm - offset + noise_rms * draw > 0.0);
  end

endmodule
