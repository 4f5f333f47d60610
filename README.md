# atisar-driver

atisar-driver is a 10-bit, 5 MS/s SAR ADC channel with its own gain -2 input driver, for the column
read-out of an image sensor on IHP SG13G2 at 1.2 V (1.14 to 1.26 V, -40 to 85 C). Every device is
sg13_lv. The driver is a two-stage Miller op-amp whose Cc is sized for 60 degrees at the noise gain
it actually runs at (3 for a gain of -2), with an rppd nulling resistor, so the capacitor DAC settles
to 0.29 mV (0.5 LSB) within the 50 ns track window.

```
             column 0.15 to 0.45 V
                   |
                 2 kOhm (pixel column, outside the IP)
                   |
   +-------------- col ------------------------------------------------+
   | driver_core   Rin + Rf string with 3-bit gain trim, Cf            |
   |   bias --> ota (PMOS pair at vr4 0.4 V, Miller Cc + Rz) --> out   |
   +-------------------------------------------------------------+-----+
                                                                 | out: 0.9 to 0.3 V
   +-------------------------------------------------------------+-----+
   | cdac   per bit k: tgate (track) --> bottom plates of 2^k units    |
   |        dac_switch to vrefp 0.9 V / vrefn 0.3 V, dummy on vrefn    |
   |        1024 x cap_cmim, top plate --tgate (sample)--> vcm 0.6 V   |
   +-------------------------------------------------------------+-----+
                                                                 | top
                          comparator (StrongARM + SR latch, inn = vcm) --> comp
                                                                 |
   sar_control (SystemVerilog, d_cosim): clk rst_n comp --> track sample clkc b[9:0] code[9:0] valid
```

The code rises as the column voltage falls: code = 1024 (v_dac - 0.3 V)/0.6 V with
v_dac = 0.4 V + 2 (0.4 V - v_col). A conversion is 16 cycles of the 80 MHz clock, four of them
tracking. The sequence, the blocks and the sizing are described in doc/driver.rst,
doc/switch_sizing.rst and doc/design_review.rst.

## Results

Figures on the schematic with estimated wire loads, from `signoff run signoff/atisar.toml` as
`.ci/run` runs it, at tt_1v20_27, ss_1v14_m40 and ff_1v26_85 (spec/table.md of that run). The
mismatch row is 30 fixed-seed samples at the typical corner. Noise figures are .noise estimates,
because ngspice has no periodic noise analysis.

| Row | Limit | tt_1v20_27 | Worst corner | Status |
|---|---|---|---|---|
| Eight DC conversions after endpoint trim (typical) | at most 1.5 LSB | 1.00 LSB | | met |
| Eight DC conversions after endpoint trim (every corner) | at most 3 LSB | 1.00 LSB | 1.00 LSB (tt) | met |
| Total supply current, averaged over eight conversions | at most 0.8 mA | 0.670 mA | | met |
| Settling, 50 ns after the track edge, full-scale step | at most 0.29 mV | 0.081 mV | 0.735 mV (ss) | missed at ss |
| Settling, 30 mismatch samples | at most 0.29 mV | 0.166 mV | | met |
| Settling at 40 ns (stretch) | at most 0.29 mV | 0.184 mV | 3.68 mV (ss) | missed at ss |
| Driver open-loop DC gain at 0.6 V output | at least 66 dB | 72.9 dB | 57.3 dB (ff) | missed at ff |
| Phase margin in track, lowest of 0.3, 0.6 and 0.9 V output | at least 60 deg | 78.4 deg | 70.5 deg (ff) | met |
| Phase margin in hold | at least 45 deg | 90.4 deg | 82.7 deg (ff) | met |
| Driver and resistor noise at the DAC (.noise estimate) | at most 0.25 mV | 0.235 mV | 0.268 mV (ff) | missed at ff |
| Comparator input-referred noise (.noise estimate) | at most 0.2 mV | 0.094 mV | 0.122 mV (ff) | met |
| Bias start-up, worst of three starts | at most 2 us | 1.08 us | 1.08 us (tt) | met |
| Track switch current in hold, 0.6 V across it (project's own row) | at most 10 nA | 0.064 nA | 1.2 nA (ff) | met |

The eight codes at tt_1v20_27 are 984, 848, 711, 575, 439, 304, 168 and 32 for column levels of
0.16 to 0.44 V in 0.04 V steps. The planted fault that disconnects the bias start-up device is caught
by the startup row. The model, logic and flow rows are not measured yet. Every row that is missed
and every part that is not built yet stands with its best figure in signoff/pending, which CI prints,
so the run ends in SIGNOFF OPEN and nothing is signed off yet.

## Use

On a fresh machine with the tools below, from the project's root:

```
make typ     # builds the netlists and the controller library, converts eight levels at 27 C and 1.2 V
make test    # the project's tests, closing with a line 'N passed, N failed'
```

`make corners CORNER=ss_1v14_m40` runs every bench at one corner, and `make mc` runs the driver's
open-loop and settling benches over 30 fixed-seed mismatch samples. `bash .ci/run` builds everything,
runs the tests and then `signoff run` on each configuration in signoff/. The targets layout, drc, lvs,
pex, model, sndr and datasheet stop with a message, because those parts are not built yet.

## Tools

The project needs `signoff`, its sign-off command, which judges every row of the specification over
the corners and mismatch. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure is on the pending list. It also needs the IHP SG13G2 PDK under $PDK_ROOT, ngspice 45
with XSPICE d_cosim, Verilator, xschem, Icarus Verilog and tclsh with tcltest.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (bias, ota, tgate, dac_switch, comparator), and the netlisting script |
| spice/ | driver_core, cdac (typed out by cdac.tcl), channel and the controller's d_cosim wrapper |
| rtl/ | sar_control and its one-vector wrapper for d_cosim |
| benches/ | ngspice decks of the sign-off benches, and the Tcl measurement procedures they use |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tcltest cases, the controller's testbench, test inputs (cases/) and planted faults (faults/) |
| doc/ | design descriptions, the design review table and notes on design failures (notes/) |
