# atisar-driver

atisar-driver is a 10-bit, 5 MS/s SAR ADC channel with its own gain -2 input driver, for the column
read-out of an image sensor on IHP SG13G2 at 1.2 V (1.14 to 1.26 V, -40 to 85 C). Every device is
sg13_lv. The driver is a two-stage Miller op-amp compensated at the noise gain it runs at (3 for a
gain of -2) rather than at unity gain, with an rppd nulling resistor, so that the capacitor DAC
settles to 0.29 mV (0.5 LSB) within the 50 ns track window. It does so at every corner with its core
drawn in Magic from one Tcl script and extracted. The StrongARM comparator is drawn the same way,
and every bench simulates both extractions. A
real-number SystemVerilog model of the channel, driven by the same controller, takes its
parameters from block decks at each corner and carries the records too long for transistors.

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

## Ports of the channel

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| col | in | column, through the pixel column's 2 kOhm outside the IP, 0.15 to 0.45 V |
| vr4, vcm, vrefp, vrefn | in | references of 0.4, 0.6, 0.9 and 0.3 V |
| gain2, gain1, gain0 | in | gain trim code, found at each corner by the conversion bench |
| track, sample, clkc | in | from sar_control: track window, top-plate switch, comparator clock |
| b9 to b0 | in | from sar_control: the trial pattern on the bottom plates |
| comp | out | comparator decision, to sar_control |

## Results

All figures are from the whole `signoff run` of signoff/atisar.toml, signoff/driver_core.toml and
signoff/comparator.toml, as `.ci/run` runs them, at tt_1v20_27, ss_1v14_m40 and ff_1v26_85
(spec/table.md and values.csv of the `signoff run` of each configuration on commit 33ebd13 on
2026-12-27). The channel's benches simulate the extracted driver core and the extracted comparator,
with the DAC and the switches on the schematic with estimated wire loads. Magic's extraction of each
drawn block has the fingers of each transistor merged into one device of m fingers
(layout/merge_fingers.py), which the sign-off command matches against the schematic before every
run. The Netlist column names what each figure simulates. The mismatch row is 30 fixed-seed samples
at the typical corner. Every driver bench finds the gain code by the conversion bench's search at
its own corner, supply and temperature (4 at tt_1v20_27, 1 at ss_1v14_m40, 6 at ff_1v26_85), and the
code of each driver figure is given beside it. Noise figures are .noise estimates, because ngspice
has no periodic noise analysis, and the comparator's comes from a replica of its input pair with the
integration time and drain capacitance of the extracted comparator (doc/comparator.rst). The
datasheet, doc/datasheet.rst, is generated from the same runs by `make datasheet`.

| Row | Limit | tt_1v20_27 | Worst corner | Status | Netlist |
|---|---|---|---|---|---|
| Eight DC conversions after endpoint trim (typical) | at most 1.5 LSB | 1.00 LSB | | met | core and comparator extracted |
| Eight DC conversions after endpoint trim (every corner) | at most 3 LSB | 1.00 LSB | 2.04 LSB (ff) | met | core and comparator extracted |
| Supply current of the channel's transistors, averaged over eight conversions | at most 0.8 mA | 0.708 mA | | met | core and comparator extracted |
| Settling, 50 ns after the track edge, full-scale step | at most 0.29 mV | 0.019 mV (code 4) | 0.058 mV (ss, code 1) | met | core and comparator extracted |
| Settling, 30 mismatch samples | at most 0.29 mV | 0.037 mV (worst, sample 2, code 4) | | met | core and comparator extracted |
| Settling at 40 ns (stretch) | at most 0.29 mV | 0.049 mV (code 4) | 2.95 mV (ff, code 6) | missed at ss and ff | core and comparator extracted |
| Settling at 1.14 V and 85 C, every process corner (project's own row) | at most 0.29 mV | 0.131 mV (code 3) | 0.226 mV (ss, code 1) | met | core and comparator extracted |
| Driver open-loop DC gain at 0.6 V output | at least 66 dB | 71.2 dB (code 4) | 67.4 dB (ff, code 6) | met | core extracted |
| Phase margin in track, lowest of 0.3, 0.6 and 0.9 V output | at least 60 deg | 74.4 deg (code 4) | 63.5 deg (ff, code 6) | met | core extracted |
| Phase margin in hold | at least 45 deg | 85.2 deg (code 4) | 75.9 deg (ff, code 6) | met | core extracted |
| Driver and resistor noise at the DAC (.noise estimate) | at most 0.25 mV | 0.218 mV (code 4) | 0.248 mV (ff, code 6) | met | core and comparator extracted |
| Comparator input-referred noise (.noise estimate) | at most 0.2 mV | 0.091 mV | 0.118 mV (ff) | met | comparator extracted |
| Bias start-up, worst of three starts | at most 2 us | 0.75 us | 0.75 us (ff) | met | core extracted |
| SNDR, 2048-point tone at 2.49 MHz, model with ss_1v14_m40 parameters | at least 54 dB | | 54.79 dB (ss) | met | model |
| SNDR on the model (stretch) | at least 56 dB | | 54.79 dB (ss) | missed | model |
| Model against transistors, eight codes, largest difference | at most 1 LSB | 1 LSB | 1 LSB (every corner) | met | model, and core and comparator extracted |
| Logic bench around the model, failed checks | 0 | 0 | | met | RTL |
| Logic bench, conversions compared | at least 100 | 290 | | met | RTL |
| Reset test in Icarus, outputs unknown after reset | 0 | 0 | | met | RTL |
| Controller setup slack, worst of slow and fast Liberty, 5% derate | at least 0 ns | 0.913 ns (slow) | | met | routed controller |
| Controller hold slack, worst of slow and fast Liberty, 5% derate | at least 0 ns | 0.101 ns (fast) | | met | routed controller |
| Routed controller, DRC violations | 0 | 0 | | met | routed controller |
| Track switch current in hold, 0.6 V across it (project's own row) | at most 10 nA | 0.064 nA | 1.2 nA (ff) | met | schematic |
| Bias unit against typical (project's own row) | 0.85 to 1.15 | 1.00 | 1.11 (ss), 0.90 (ff) | met | core extracted |

The drawn comparator's own run (`signoff run signoff/comparator.toml`) judges the comparator noise
row on the extracted comparator alone, with the same figures (0.091, 0.065 and 0.118 mV).

The IP's total supply current at typical is the channel's transistors and the controller together.
The flow bench simulates the routed controller in Icarus with the kit's cell models under a run of
100 conversions and reads that simulation's activity into OpenSTA's power report at the typical
Liberty (1.2 V, 25 C, 80 MHz clock).

| Part | Supply current at typical |
|---|---|
| Channel's transistors (conversion bench, core and comparator extracted) | 0.708 mA |
| Controller (routed netlist, simulated activity) | 0.112 mA |
| Total, against the specification's 0.8 mA | 0.820 mA |

The total is 20 uA over the 0.8 mA that the specification allows, and it stands on the pending list
(total_current). Clock gates (the kit's sg13g2_lgcp_1) on every register that loads on few edges, a
Gray-code cycle counter and a clock tree without balancing buffers brought the controller from
0.192 to 0.112 mA on simulated activity (note "Controller supply current"). An activity of 0.0625
assumed on every net, as before, reads 0.160 mA for the ungated controller and misses both the
counter's real activity and the gates. The controller's block is 10860 um2 with 194 cells.

The drawn core (`signoff run signoff/driver_core.toml`) passes DRC and LVS (82 devices, 10 ports),
and its phase margin on the extracted netlist with the DAC load is 63.5 degrees at ff_1v26_85 (code
6), the lowest of the three corners. The planted layout fault, a missing via in the feedback string,
fails LVS. The core is 24017 um2 (driver_core.area_um2 of that run):

![driver_core](doc/driver_core_layout.png)

The drawn comparator (`signoff run signoff/comparator.toml`) passes DRC and LVS, and its noise row
on the extracted cell. Its input pair is common-centroid with dummies, both halves are mirror
images about one axis with the clock brought down that axis, and the set-reset latch and the
output buffers stand beside the StrongARM, loading both sides alike (doc/comparator.rst). The
planted layout fault, the kickback capacitors' via to the clock left out, fails LVS. The
comparator is 586 um2 (comparator.area_um2 of that run):

![comparator](doc/comparator_layout.png)

`make comparator_records` on the extracted comparator gives a decision time of 1.44, 2.29 and
1.05 ns at 0.1 LSB of overdrive at tt, ss and ff, a hysteresis under 6 uV, and a turn on the DAC's
floating top plate of 0.43, -0.73 and 1.76 mV, which the endpoint trim removes (doc/comparator.rst).
At every crossing of supply, temperature and process (`make comparator_crossings` on the tree of
0ffb275, extracted comparator) its noise estimate stays between 0.065 and 0.118 mV against 0.2 mV.
Over 30 mismatch samples at typical (`make mc`) that turn has a sigma of 2.17 mV, the largest
5.93 mV in sample 27. With the comparator extracted, the channel's largest error after the endpoint
trim at ff_1v26_85 rose from 1.02 to 2.04 LSB (sign-off runs of d2a68a2 and a268cd9), within the
3 LSB of that row. The turn that top_step.sp measures there dips by about 0.5 mV at mid-span
against both ends (the model description, Results), which bows the codes the same way.

The project's own measurement of two of the kit's rules (`make rules`) gives 10.78 um on the core
and 4.13 um on the comparator as the largest distance from N+ outside a well to a substrate tie
(LU.b, at most 20 um), and a worst margin for the space beside wide metal of 0.06 um on the core
(0.30 um beside a wide Metal2 line) and 0.40 um on the comparator (0.90 um on Metal5).

The conversion bench finds the gain code at its corner: 4 at tt_1v20_27, 1 at ss_1v14_m40 and 6 at
ff_1v26_85. The settling, stability, open-loop and noise benches run the same search
(benches/gain_search.spice) before their own analyses, so each driver figure is taken at the code
that the trim selects where it is measured. At 1.14 V and 85 C the search finds code 3 at tt, where
the rppd string's temperature coefficient lifts code 4's gain to 2.005, and over the 30 mismatch
samples at tt_1v20_27 it finds code 3 in 19 and code 4 in 11. The eight codes at tt_1v20_27 are 1010, 868, 727, 586, 445, 304, 163 and 23 for column
levels of 0.155 to 0.445 V in seven equal steps. The planted fault that ties the bias start-up
device's gate to vss, in the schematic and the layout script together, is caught by the startup
row. The planted fault that draws the PMOS half of every track switch at a hundredth of its width is
caught by the SNDR row on the model (28.57 dB), because the model's track path comes from the DAC as
drawn. The planted controller fault, the trial bit one cycle late, is caught by the logic bench.

The model and its bench are described in doc/model.rst. The model's top-plate step is a parabola in
the sampled value, taken at three column levels, and the top-plate switch is a quarter of the MSB's
size. At the MSB's size the switch's charge bowed the code by about an LSB over the span, which a
step taken at one level hid from the agreement row and which took the model's SNDR at ss_1v14_m40 to
53.48 dB once the model carried it (the note "Model offset at the top plate"). With the slow
corner's parameters, `make linearity` gives DNL within 0.29 LSB and INL within 0.31 LSB over codes 1
to 1022 with no missing code, and `make spectrum` an SNDR of 54.89 dB over 8192 points (`make
datasheet` after the same runs, with their ss_1v14_m40 parameters). The model bench prints
each of the eight code differences and the model's threshold at each level, and the agreement of
1 LSB at every corner comes from a turn that top_step.sp measures to a third of an LSB, which leaves
the model's thresholds 0.18 to 0.20 LSB above the transistors' at ss_1v14_m40 (doc/model.rst,
Agreement with the transistors).

The driver does not yet meet every row over the whole operating range. `make crossings` on the
extracted core at commit 33ebd13 (doc/crossings.rst, discussed in doc/driver.rst) finds settling
missed at fast MOS with wcs passives and 85 C (1.018 and 0.517 mV at 1.14 and 1.26 V, where the bias
unit falls to 0.69 times typical), the DC gain and the noise at slow MOS with bcs passives and 85 C
(63.8 dB and 0.2501 mV at 1.26 V), and the bias unit's spread over the passives outside its row.
Every other crossing settles within 0.29 mV, and the project's own row settling_1v14_85 is met at
every process corner. The op-amp's two cascode gates carry MOS capacitors and the output source's
gate resistor is 0.12 kOhm, so that a full-scale step leaves little kick on them (the note "Settling
at the fast corner's trimmed gain code"). A class-AB drive of the output source through a capacitor
met the row on its drawn core and was left after review, because its gate's microsecond memory slows
the recovery from a column outside the span (doc/notes/class_ab_drive.rst and the design review, R4
to R8). The design targets at the three corners (phase margin 63 degrees, noise 0.24 mV, settled
from 45 ns, DC gain 67 dB) are missed at ff_1v26_85 for noise (0.248 mV) and settling time (from
48.1 ns) (doc/driver.rst, Margins). Every such case is on signoff/pending with its figure, and CI
prints the list.

The sign-off runs of the channel, the drawn core and the drawn comparator end in SIGNOFF PASS. Only
a run whose last line is SIGNOFF PASS is signed off. The `.ci/run` on a clean clone of 5a40899 took
65 minutes on 8 cores (404 CPU minutes), against the 30 that CI aims at, and gave the same values.csv
as the runs above (doc/cpu_time.rst).

## Use

On a fresh machine with the tools below, from the project's root:

```
make typ     # builds the netlists and the controller library, converts eight levels at 27 C and 1.2 V
make test    # the project's tests, closing with a line 'N passed, N failed'
```

`make corners CORNER=ss_1v14_m40` runs every bench at one corner, and `make mc` runs the driver's
open-loop and settling benches and the comparator's offset on a floating plate over 30 fixed-seed
mismatch samples, and prints the comparator's worst sample. `make comparator_records` measures the
extracted comparator's turn, hysteresis, decision time at 1 and 0.1 LSB of overdrive and kick on the
top plate at the three corners, and writes doc/comparator_records.rst, and `make
comparator_crossings` runs the comparator's noise and offset benches on its extraction at every
crossing of the ranges and writes doc/comparator_crossings.rst. `make layout` draws the driver core
and the comparator with Magic from layout/driver_core.tcl and layout/comparator.tcl, `make drc lvs
pex` run the sign-off's checks on both (signoff/driver_core.toml and signoff/comparator.toml), and
`make rules` runs the project's own measurement of two of the kit's rules (LU.b and the space beside
wide metal) on each GDS. `make crossings` runs the settling, stability, open-loop and noise benches
and each other block's shortest bench on the extracted core at every crossing of 1.14 and 1.26 V
with -40 and 85 C, for tt, ss and ff with their passives and for fast MOS with wcs passives and slow
MOS with bcs passives (160 runs, three at a time unless `JOBS=N`, about 35 minutes on 8 cores with
six at commit 33ebd13), and writes doc/crossings.rst. `make loop_table` runs the compensation table
on the schematic at the three corners and writes doc/loop_table.rst.

`make model CORNER=...` runs the model bench at one corner: the block decks that give the real-number
model its parameters, the model on the conversion bench's eight levels and on a near-Nyquist tone,
and the transistor channel on the same levels. `make sndr` runs it at ss_1v14_m40 and prints the
SNDR. `make linearity` and `make spectrum` run the records too long for CI on the model (a histogram
over every code and an 8192-point spectrum) with the slow corner's parameters, and write into
build/model/. `make logic` runs the controller's self-checking testbench around the model and its
reset test in Icarus, and `make flow` takes the controller through the kit's OpenROAD flow and times
it. `make datasheet` writes doc/datasheet.rst and its plots from the last sign-off runs, and makes
those runs first on a fresh machine. `bash .ci/run` builds everything, runs the tests, then `signoff
run` on each configuration in signoff/, and then `make datasheet`.

## Tools

The project needs `signoff`, its sign-off command, which judges every row of the specification over
the corners and mismatch. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure is on the pending list. It also needs the IHP SG13G2 PDK under $PDK_ROOT, ngspice 45
with XSPICE d_cosim, Verilator, xschem, Icarus Verilog, tclsh with tcltest and tcllib, Magic, KLayout,
OpenROAD with Yosys and the OpenROAD flow scripts in $FLOW_HOME, and gnuplot for the datasheet's plots
(Debian's gnuplot-nox, which `.ci/run` installs).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (bias, ota, tgate, dac_switch, comparator), and the netlisting script |
| spice/ | driver_core, cdac (typed out by cdac.tcl), channel and the controller's d_cosim wrapper |
| layout/ | the Magic scripts that draw driver_core and the comparator with their shared geometry procedures, the finger merge, the rule measurement and the layout picture's script |
| rtl/ | sar_control and its one-vector wrapper for d_cosim |
| model/ | the real-number model of the channel, its bench, block decks, SNDR and long records |
| flow/ | the controller's ORFS configuration, constraints and the flow script with its timing |
| benches/ | ngspice decks of the sign-off benches, their Tcl measurement procedures, the logic testbenches and the crossings configuration |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tcltest cases, the controller's testbench, test inputs (cases/) and planted faults (faults/) |
| doc/ | design descriptions (driver, comparator, switch sizing, model), the comparator's records, the design review table, notes on design failures (notes/) and on tools (tools/) |
