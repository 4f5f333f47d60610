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
     - v_top = vcm + step + a (v_pattern - v_s + (v_s - vrefn)/1024), with
       v_pattern = vrefn + (vrefp - vrefn) b/1024 (binary weights). The last term is the dummy unit,
       which holds vrefn while the other units sample.
     - a and step (top_step.sp)
   * - comparator_model (model/comparator.sv)
     - comp = (v_top - vcm - offset + sigma n > 0) at the rising edge of clkc, after the decision time
     - sigma and the decision time (benches/comparator.sp). The offset is zero, because the step
       carries the turn.

The noise draws n come from a seeded xorshift generator through Box-Muller (model/noise_source.sv),
so a record repeats exactly for a seed. The driver's noise is the .noise estimate at its output, and
kT/C is added once at the DAC, so the track switches' share is not counted twice.

The top plate's step and the comparator's turn are taken together. top_step.sp runs the driver
core, the DAC, the top-plate switch, the comparator and the controller through d_cosim for a dummy
conversion and three conversions a third of an LSB apart at 0.27 V. At every decision the deck
records the top plate against vcm, the pattern and the sampled value, and the last decisions of each
conversion bracket the difference between pattern and sampled value at which the decision turns.
The model's step puts its turn at the mean of the three, each taken back to the dummy unit's share.
The note "Model offset at the top plate" gives the reasons and the runs.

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
   transistors carries no noise, and model.agreement_lsb as the largest code difference;
4. the model on a coherent tone of 2048 conversions at bin 1021 (2.493 MHz at 5 MS/s), centred on
   the column level that gives 0.6 V and 3% under full scale after the gain trim, and
   model.sndr_db from model/sndr.tcl.

SNDR is the power of the signal bin and its mirror against the total power less DC, so a coherent
record needs no window. tests/model.test holds its cases: an ideal 10-bit quantizer's full-scale
sine gives 62.0 dB, half the amplitude 6 dB less, the wrong bin fails to find the signal, and a
missing, short or garbled record fails.

``make model CORNER=...`` runs the bench at one corner and ``make sndr`` at ss_1v14_m40, where the
specification takes the SNDR row.

Long records
------------

``make linearity`` converts a slow staircase over the span and a little beyond on the model, 64
conversions a code (65536 in all), and gives DNL and INL from the histogram of codes 1 to 1022.
``make spectrum`` converts an 8192-point coherent tone at bin 4093 and writes its spectrum. Both take
the slow corner's parameters from the last sign-off run, or from ``make sndr``, and write into
build/model/.
