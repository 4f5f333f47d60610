Driver noise at the hot corner
==============================

After the headroom fix the noise bench read 0.267 mV at ff_1v26_85 against 0.25 mV. A .noise
summary of the same deck (generator entries summed in power) gave the input pair 41 percent, the
column's 2 kOhm about 20 percent of the total, the mirror 16 percent, the rppd string 13 percent,
the tail source 4 percent, M7 4 percent, Rz 3 percent, the pbias filter resistor 3 percent and the
trim tree 7 percent. The output density was flat at 30 nV per root hertz up to the closed-loop
bandwidth, so the figure is density times bandwidth, and the input pair and mirror set it through
kT/Cc.

Attempts on a copy of the schematic, noise bench at ff_1v26_85:

.. list-table::
   :header-rows: 1

   * - Change
     - Noise
   * - bias flat, headroom fix
     - 0.267 mV
   * - trim switches 16 um, filter resistor 1 kOhm, Cc 1.84 pF
     - 0.256 mV
   * - Cc 2.0 pF, bias unit falling 10 percent from 27 to 85 C
     - 0.245 mV

The unit current now falls slightly with temperature, so the crossover is lowest at the hot corner
where the noise binds, and highest at the cold corner where settling binds.

Rz and M7's gate network changed afterwards for settling (the hot-corner settling note), and the
sign-off run of the README reads 0.249 mV at ff_1v26_85 with the extracted core.
