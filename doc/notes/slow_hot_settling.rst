Settling at slow devices, 1.14 V and 85 C
=========================================

The crossings runs put the settling bench on the schematic at ss, 1.14 V and 85 C with wcs
passives, a case between the specification's corners. It read 1.32 mV at 50 ns before the change
of the cold-corner settling note and 0.895 mV after it (settled at 58.6 ns). The crossover there
is 22 MHz, the lowest of any case, because the slow devices meet the hot corner's lower unit
current (0.95 times typical) and mobility. The phase margin at ff_1v26_85, 61.7 degrees at 0.9 V output, binds every lever that speeds
this case.

Attempts, each with ``signoff sim benches/crossings.toml settling --corner ss_1v14_85`` run on a
copy of the schematic netlist with the named change, and the phase margin from the stability deck
of ``signoff sim signoff/atisar.toml stability --corner ff_1v26_85`` run on the extracted core with
the same change:

.. list-table::
   :header-rows: 1

   * - Change
     - Settling at 50 ns
     - Margin at ff_1v26_85
   * - none
     - 0.895 mV
     - 61.7 deg
   * - tail 240 uA (M5 192 um)
     - 0.567 mV
     - 59.9 deg
   * - Rz 0.85 kOhm
     - 0.643 mV
     - 59.9 deg
   * - both
     - 0.416 mV
     - 58.0 deg

Each change that speeds the slow and hot case takes the margin at the fast and hot corner under
its row of 60 degrees, and the case still misses. Both hot cases share the temperature, so no bias
that follows temperature can separate them, and the unit current differs between them by only
5 percent. The case stays on the pending list with 0.895 mV.
