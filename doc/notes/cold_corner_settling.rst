Settling at the cold corner with the drawn core
===============================================

With the extracted core the settling bench read 0.715 mV at 50 ns at ss_1v14_m40, on the falling
step, settled at 61 ns. Past slewing the error decayed with a time constant of about 6.8 ns between
30 and 50 ns, slower than the 35.7 MHz crossover that the stability bench reported there, and a
residue of about 0.2 mV decayed over some hundreds of ns.

Two causes were found in a probe of the op-amp's nodes in the same deck. Rz (1.4 kOhm of rppd)
is at its highest at the cold corner with wcs resistors, where 1/gm6 is at its lowest, so the
left-half-plane zero 1/(Cc (Rz - 1/gm6)) fell to about 56 MHz, below the second pole and within
a factor of two of the crossover. Such a zero pulls the slow closed-loop pole below the crossover,
to about 140 Mrad/s. The residue was the output's kick on the filtered bias line: M7's gate and the
filtered line moved by 5 mV through M7's gate-drain capacitance and 57 fF of wiring between out
and M7's gate, and the cascode gates and out1 followed them back over the line's time constant.

Attempts, each with the settling deck of ``signoff sim signoff/atisar.toml settling`` run on a
copy of the extracted netlist with the named device values changed (the wiring as drawn before),
error at 50 ns, and the phase margin at ff_1v26_85 from the stability deck run the same way:

.. list-table::
   :header-rows: 1

   * - Change
     - ss_1v14_m40
     - ff_1v26_85
     - Margin at ff
   * - none
     - 0.715 mV
     - 0.297 mV
     - 67.6 deg
   * - Rz 1.0 kOhm
     - 0.362 mV
     - 0.230 mV
     -
   * - Rz 1.0 kOhm, M16 twice as large, R4 10 kOhm
     - 0.291 mV
     - 0.172 mV
     - 62.3 deg
   * - the same with M7 at 480 uA
     - 0.359 mV
     - 0.111 mV
     -
   * - Rz 0.7 kOhm, M16 twice as large, R4 10 kOhm
     - 0.177 mV
     - 0.125 mV
     - 58.2 deg
   * - Rz 0.9 kOhm, M16 four times as large, R4 5 kOhm
     - 0.183 mV
     - 0.060 mV
     - 61.2 deg (M16 twice as large)

A smaller Rz speeds the cold corner and, with the larger filter capacitor, the hot one too, until
the margin at 0.9 V output when hot falls under 60 degrees. Four times the MOS capacitor divides
the kick by about two, and R4 is cut to keep the line's time constant near 170 ns. M7 at 480 uA
helped the hot corner and made the kick larger at the cold one.

The design takes Rz of 1.0 kOhm, M16 of 64 um by 25 um (about 24 pF) and R4 of 5 kOhm, drawn in
layout/driver_core.tcl (the core grew from 18999 to 23576 um2). On the drawn and extracted core,
with ``signoff sim signoff/atisar.toml BENCH --corner C --samples 0``, settling reads 0.069 mV at
tt_1v20_27, 0.193 mV at ss_1v14_m40 and 0.066 mV at ff_1v26_85, the phase margin 61.7 degrees at
ff_1v26_85 and the driver noise 0.248 mV there. At the hot corner the rising step still overshoots
by about 57 mV after slewing and rings with a period near 30 ns. It enters the 0.29 mV band at
48.9 ns and stays in it, so the row is met there with about 1 ns in hand.
