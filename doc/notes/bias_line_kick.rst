Settling tail from the bias line
================================

With the new bias and nothing else changed, the settling bench at tt_1v20_27 read 0.218 mV at
50 ns against 0.081 mV for the first cut, and the rising step decayed with a time constant near
30 ns between 40 and 80 ns. A probe of the bias nodes in the same deck showed pbias kicked by 8 mV
at the track edge and recovering with the same time constant, with vpc, vnc and the tail following.
The output's 0.6 V swing couples into M7's gate through its gate-drain capacitance (M7 is 320 um
wide), and the filter resistor passed the kick on to pbias. The first cut's pbias had the same
kick, but its high impedance inside the beta multiplier's loop let it recover over about 120 ns,
slow enough that the loop held the output. The new output diode recovered over 30 ns, which the
loop gain at 5 MHz suppresses poorly.

Attempts, each on the settling deck at tt_1v20_27 on a copy of the schematic, error at 50 ns:

.. list-table::
   :header-rows: 1

   * - Change
     - Error
   * - none (new bias)
     - 0.218 mV
   * - MOS capacitor of about 6 pF on pbias
     - 0.10 mV
   * - the same capacitor on M7's gate
     - 0.13 mV
   * - M7 biased from a diode of its own (4 units)
     - 0.60 mV
   * - 20 kOhm from pbias to a filtered line with the MOS capacitor, M7 on it through 1 kOhm
     - 0.017 mV

The last one went into the design: the op-amp's sources hang on pbias_filtered, which R4 and M16
hold with a time constant of about 200 ns, so the kick is both small and slow. It also filters the
bias core's noise. With the core drawn, the kick grew with the wiring beside M7's gate, and M16 was
made four times larger with R4 cut to 5 kOhm (the cold-corner settling note).
