Real-number model
=================

The model is SystemVerilog with real-valued ports and variables, one module a block, and it runs in
Icarus around the unchanged controller (rtl/sar_control.sv). Its parameters come from block decks
that the model bench runs at its own corner on the same netlists as the channel's benches, with the
extracted driver core. Time is in ns.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Module
     - Equation
     - Parameters and their deck
   * - driver_model (model/driver.sv)
     - v_out(t) = f(v_col(t - tau)) + e(t - t0), with f(v) = c0 + c1 u + c2 u^2 + c3 u^3 and
       u = v - 0.3 V. At a track edge the output starts from a share k of the step towards the
       bottom plates' mean, and the error e slews at SR down to SR tau and then decays with tau,
       each by direction. A new column level restarts e from the output's value. The output at the
       sampling instant carries one draw of the driver's noise.
     - c0 to c3 (transfer.sp, a DC sweep of the column through 2 kOhm at the corner's gain code,
       fitted from 0.145 to 0.455 V), SR, tau and k in both directions (step.sp, the output kicked
       by the mid-scale pattern at each end of the span), noise (transfer.sp, .noise of the output
       with the DAC in track)
   * - track_model (model/track.sv)
     - v_s = v_out - R(v_out) C dv_out/dt + sqrt(kT/C_dac) n, the lag of the track path at the
       sampling instant, with R(v) linear between points 50 mV apart.
     - R(v) and C (track_path.sp, the admittance of the DAC in track from out to vcm at 20 MHz, from
       0.3 to 0.9 V), C_dac (dac_cap.sp, from the top plate's AC current), the corner's temperature
   * - dac_model (model/dac.sv)
     - v_top = vcm + step(v_s) + a (v_pattern - v_s + (v_s - vrefn)/1024), with
       v_pattern = vrefn + (vrefp - vrefn) b/1024 (binary weights) and
       step(v_s) = s0 + s1 (v_s - vcm) + s2 (v_s - vcm)^2. The last term is the dummy unit,
       which holds vrefn while the other units sample.
     - a and s0 to s2 (top_step.sp at three column levels)
   * - comparator_model (model/comparator.sv)
     - comp = (v_top - vcm - offset + sigma n > 0) at the rising edge of clkc, after the decision time
     - sigma and the decision time (benches/comparator.sp). The offset is zero, because the step
       carries the turn.

The noise draws n come from a seeded xorshift generator through Box-Muller (model/noise_source.sv),
so a record repeats exactly for a seed. The driver's noise is the .noise estimate at its output, and
kT/C is added once at the DAC, so the track switches' share is not counted twice.

The top plate's step and the comparator's turn are taken together. top_step.sp runs the driver
core, the DAC, the top-plate switch, the comparator and the controller through d_cosim for a dummy
conversion and three conversions a third of an LSB apart. At every decision the deck records the top
plate against vcm, the pattern and the sampled value, and the last decisions of each conversion
bracket the difference between pattern and sampled value at which the decision turns. The model
bench runs the deck at three column levels (0.175, 0.27 and 0.43 V, about 0.84, 0.66 and 0.34 V at
the DAC) side by side, takes the mean turn of the three conversions at each, back to the dummy
unit's share, and the model's step is the parabola that puts the turn there at each level. The
note "Model offset at the top plate" gives the reasons and the runs.

Model bench
-----------

The model bench (model/model.tcl, a command bench of the sign-off configuration) runs at each corner:

1. the conversion bench's deck on the transistor channel, which finds the gain code and converts
   the eight levels, in a folder of its own (channel/) beside the block decks;
2. the conversion deck's own gain search cut off before its transient, and the block decks above at
   the gain code it finds, each through the corner's header and the sign-off's netlist, with the
   model parameters written to parameters.txt in the run folder (the bench fails if the channel
   finds another gain code);
3. the model on the same eight levels with its noise generators off, because a transient of the
   transistors carries no noise, each code difference (code_difference_<level>), the model's
   threshold for each level (model_threshold_<level>, below), and model.agreement_lsb as the
   largest code difference;
4. the model on a coherent tone of 2048 conversions at bin 1021 (2.493 MHz at 5 MS/s), centred on
   the column level that gives 0.6 V and 3% under full scale after the gain trim, and
   model.sndr_db from model/sndr.tcl.

SNDR is the power of the signal bin and its mirror against the total power less DC, so a coherent
record needs no window. tests/model.test holds its cases: an ideal 10-bit quantizer's full-scale
sine gives 62.0 dB, half the amplitude 6 dB less, the wrong bin fails to find the signal, and a
missing, short or garbled record fails.

Agreement with the transistors
------------------------------

A code difference says little about how far the model is from the transistors, because a level
that lies close to a code edge flips on a tiny error. The model therefore also writes its
threshold for each level, the pattern in LSB at which its last decision would turn (the trial
code less the top plate's distance from the turn, scaled back by the attenuation), so that its
code is the threshold rounded down. A transistor code T places the transistors' own threshold
between T and T + 1, so a constant shift d of the model's thresholds reproduces all eight codes
when every T - F <= d < T + 1 - F holds. The bench prints the bounds of that interval
(model.shift_low_lsb and model.shift_high_lsb). An interval that holds zero means that the codes
agree. An interval away from zero but narrow is a systematic error of that size, and an empty one
(low above high) an error that is not constant over the span.

Run on the schematic comparator before it was drawn (``signoff sim signoff/atisar.toml model`` at
each corner on commit 1312f34, with the thresholds of tt_1v20_27 and ff_1v26_85 taken by running
the compiled model again on the parameters.txt of the same runs), the differences were:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code differences, model less transistors
     - Threshold at the level that differs
     - Constant shift that agrees with all eight
   * - tt_1v20_27
     - -1 at 0.404 V, 0 at the other seven
     - 161.991 against the transistors' 162
     - +0.009 to +0.044 LSB
   * - ss_1v14_m40
     - 0 at all eight
     -
     - -0.049 to +0.045 LSB
   * - ff_1v26_85
     - +1 at 0.196 V, 0 at the other seven
     - 864.015 against the transistors' 863
     - -0.050 to -0.015 LSB

There the model's thresholds sat within 0.05 LSB (29 uV at the DAC) of the transistors' at every
corner, and each difference was a level whose threshold lay 0.009 or 0.015 LSB from a code edge.
The shifts that would remove them have opposite signs at the two corners, so no systematic term
was left.

With the comparator drawn and extracted (the sign-off run of a268cd9 in the results below), the
transistor channel's codes moved by one to two codes, and so did the model's, because it takes the
turn from top_step.sp on the same transistors. The agreement is still 1 LSB at every corner, but
not for the same reason at each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code differences, model less transistors
     - Constant shift that agrees with all eight
   * - tt_1v20_27
     - -1 at 0.445 V (threshold 22.975), 0 at the other seven
     - +0.025 to +0.095 LSB
   * - ss_1v14_m40
     - +1 at 0.321, 0.362 and 0.404 V (thresholds 435.162, 297.153 and 159.176), 0 at the others
     - -0.202 to -0.176 LSB
   * - ff_1v26_85
     - +1 at 0.321 V (threshold 448.105), 0 at the other seven
     - none (-0.013 above -0.105)

At tt_1v20_27 one level sits 0.025 LSB from an edge, as before. At ss_1v14_m40 the model's
thresholds lie 0.18 to 0.20 LSB (about 0.11 mV at the DAC) above the transistors' at every level,
which is a systematic error, and at ff_1v26_85 the error changes by more than 0.09 LSB along the
span, so no constant shift reproduces all eight codes. Both are of the size that the turn's
measurement leaves. top_step.sp brackets the turn to within 1 LSB in each of its three
conversions, which lie a third of an LSB apart, so together they place it in a window of a third
of an LSB (about 0.2 mV), and the model takes its middle. The mean of the three turns at each level
is one point of the parabola, so a window of that size at each level bends the model's step along
the span as well. The history of a conversion moves the turn too, by up to 0.5 mV, which the model
does not carry.

What remains systematic is therefore the turn's window in top_step.sp. A finer measurement, six
conversions a sixth of an LSB apart at each level, would halve it, at the cost of about half as
long again for the three top_step.sp runs, which already take as long as the channel's conversion
in the sign-off run. That change is not made yet, so the row's limit of 1 LSB is met without
margin at all three corners.

Two shorter ways were read off the top_step.txt tables of the sign-off run of 84663ea with the
project's own procedures, and neither serves. Pooling the last decisions of all three levels on
the top plate's own voltage, 0.3 ns before each strobe, does not find one comparator threshold.
At tt_1v20_27 the decisions bracket it at 3.23 to 3.41 mV at the high level, 2.65 to 2.84 mV at
the middle and 2.92 to 3.11 mV at the low one, so the plate's voltage at that instant carries a
part that follows the pattern. And the bracket of one conversion can move by a whole LSB on the
simulator's own error: with a largest time step of 0.2 ns in place of 0.05 ns, one decision of the
middle level at ff_1v26_85 flipped, which moved that level's mean turn by a third of an LSB (the
time-step attempt in the simulation time description).

``make model CORNER=...`` runs the bench at one corner and ``make sndr`` at ss_1v14_m40, where the
specification takes the SNDR row.

Results
-------

The model bench at the three corners of the sign-off run that ``.ci/run`` made on a clean clone of
commit a268cd9, with the drawn driver core and comparator extracted in the transistor channel,
gives the following. The turn is taken back to the dummy unit's share, as the model uses it, and
SNDR is printed at every corner although the specification judges it at ss_1v14_m40 alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27
     - ss_1v14_m40
     - ff_1v26_85
   * - gain code, driver gain
     - 4, -1.996
     - 1, -1.955
     - 6, -1.969
   * - driver noise at the output (.noise estimate)
     - 0.236 mV
     - 0.228 mV
     - 0.257 mV
   * - comparator noise (.noise estimate)
     - 0.091 mV
     - 0.065 mV
     - 0.118 mV
   * - attenuation
     - 0.959
     - 0.962
     - 0.955
   * - turn at the high, middle and low level
     - 2.67, 2.06, 2.34 mV
     - -0.66, -0.66, -0.47 mV
     - 6.28, 5.61, 5.99 mV
   * - model.agreement_lsb
     - 1
     - 1
     - 1
   * - model.shift_low_lsb, model.shift_high_lsb
     - 0.025, 0.095
     - -0.202, -0.176
     - -0.013, -0.105
   * - model.sndr_db
     - 54.40 dB
     - 54.88 dB
     - 53.28 dB

The SNDR at ss_1v14_m40 meets the specification's 54 dB and misses the stretch row's 56 dB. In the
model bench of commit 6783920, with the comparator on the schematic, the noise there (0.22 mV from
the driver, 0.037 mV of kT/C and 0.07 mV from the comparator at the top plate, 0.40 LSB rms
together) with quantization left about 57.0 dB for a tone 3% under full scale. The rest was the
track path's lag, whose resistance runs from 92 Ohm at 0.3 V to 147 Ohm at 0.65 V at that corner.
The model with the same parameters and the lag taken out gave 56.98 dB, and with its noise taken
out as well 61.61 dB (runs of model/records.tcl's procedures outside the benches).

Long records
------------

``make linearity`` converts a slow staircase over the span and a little beyond on the model, 64
conversions a code (65536 in all), and gives DNL and INL from the histogram of codes 1 to 1022.
``make spectrum`` converts an 8192-point coherent tone at bin 4093 and writes its spectrum. Both take
the slow corner's parameters from the last sign-off run, or from ``make sndr``, and write into
build/model/.

Logic bench
-----------

The logic bench (benches/logic.tcl, a command bench with no corners) runs the controller's RTL around
the model in Icarus. benches/logic_bench.sv converts 120 column levels drawn from a fixed seed over
the span, both ends of the span and 10 mV beyond them (where the code must be exactly 0 or 1023),
levels a quarter of an LSB either side of every boundary 2^j - 1 / 2^j for j = 1 to 9, and a reset
asserted in cycle 8 of a conversion while clkc is high, after which the outputs must hold their reset
values and the conversions after release must be right again. Each code is checked against the ideal
transfer, including the dummy unit's gain of 1023/1024.

The testbench runs twice. The first run puts the model's noise at the specification's ceilings
(0.25 mV from the driver, 0.2 mV from the comparator) with kT/C of the DAC at 85 C, 0.55 LSB rms at a
decision, and accepts 3 codes either side (5 sigma rounded up). The second runs without noise and
accepts the ideal code alone, so that a controller fault worth one LSB shows. logic.failures and
logic.conversions_checked add the two runs. benches/logic_reset.sv checks the outputs before any
clock edge, with the clock running and with it stopped at either level, and logic.unknown_outputs
counts the output bits that were X or Z at any of those checks.
