`timescale 1ns / 1ps

module track_model (
    input  real  out,
    input  real  out_slope,
    input  logic sample,
    output real  sampled
);

  import noise_source::*;

  localparam real BOLTZMANN = 1.380649e-23;

  // Series resistance of the track path, track and top-plate switches, at 0.3 to 0.9 V in 50 mV
  // steps, and the capacitance that it charges, with the bottom plates' own. kT/C is the DAC's alone.
  real path_ohm[13];
  real path_farad = 0.0;
  real dac_farad = 2.2e-12;
  real kelvin = 300.15;
  int unsigned seed = 1;
  int unsigned state;
  real ktc_rms;

  initial begin : parameters
    real value;
    for (int index = 0; index < 13; index++) begin
      value = 0.0;
      void'($value$plusargs($sformatf("path_ohm_%0d=%%f", index), value));
      path_ohm[index] = value;
    end
    void'($value$plusargs("path_farad=%e", path_farad));
    void'($value$plusargs("dac_farad=%e", dac_farad));
    void'($value$plusargs("kelvin=%f", kelvin));
    void'($value$plusargs("seed=%d", seed));
    state = seeded(seed, 2);
    ktc_rms = $sqrt(BOLTZMANN * kelvin / dac_farad);
  end

  // linear between the table's points, and held beyond its ends
  function automatic real path_resistance(input real volts);
    real position;
    int index;
    position = (volts - 0.3) / 0.05;
    if (position <= 0.0)
      return path_ohm[0];
    if (position >= 12.0)
      return path_ohm[12];
    index = int'($floor(position));
    return path_ohm[index] + (position - index) * (path_ohm[index + 1] - path_ohm[index]);
  endfunction

  // The plates lag the driver by R_on(v) C dv/dt, and the top-plate switch opening freezes the
  // charge. The driver sets out and its slope at the same edge, so this waits for them.
  always @(negedge sample) begin : sampling
    real draw;
    #0;
    gaussian(state, draw);
    sampled = out - path_resistance(out) * path_farad * out_slope * 1e9
        + ktc_rms * draw;
  end

endmodule
