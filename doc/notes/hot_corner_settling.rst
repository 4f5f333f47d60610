Settling at the hot corner with the drawn core
==============================================

On the schematic the settling bench read 0.16 mV at 50 ns at ff_1v26_85. With the extracted core
in its place it read 0.566 mV, settled at 51 ns. The rising step overshoots by about 40 mV once
the output stops slewing and then rings, and the extraction adds 61 fF from out to M7's gate net
(M7's gate and drain bars and the Cc plate over the output rows) beside M7's own gate-drain
capacitance, so the output's swing moves M7's current more than on the schematic. A schematic
copy with only that 61 fF added read 0.255 mV.

Attempts, each with ``signoff sim signoff/atisar.toml settling --corner ff_1v26_85`` and the
noise bench at the same corner, on the extracted core:

.. list-table::
   :header-rows: 1

   * - Change
     - Settling at 50 ns
     - Driver noise
   * - Rz 1.1 kOhm, M7's gate 1.2 kOhm from the filtered line, 1.4 pF on it
     - 0.566 mV
     - 0.248 mV
   * - Rz 1.4 kOhm, 0.59 kOhm to M7's gate
     - 0.331 mV
     - 0.250 mV
   * - 3 pF on M7's gate
     - 0.297 mV
     - 0.249 mV
   * - Rz 1.6 kOhm
     - 0.274 mV
     - 0.253 mV
   * - Rz 1.6 kOhm and trim switches 24 um wide
     - 0.296 mV
     - 0.255 mV

A larger Rz damps the ringing, but the noise row binds at the same corner, and wider trim
switches load the inverting input and raise the noise further.

The row was met later from the other side. At the correct supply of the corner a smaller Rz
settles faster here too, and a four times larger capacitor on the filtered bias line shrinks the
kick that the output leaves on M7's gate (the cold-corner settling note). With Rz of 1.0 kOhm,
M16 of about 24 pF and R4 of 5 kOhm the drawn core reads 0.066 mV at 50 ns here, settled at
48.9 ns, with 0.248 mV of driver noise.
