Comparator records
==================

Written by benches/crossings.tcl from ``signoff sim benches/crossings.toml`` runs on the
extracted driver core and comparator, with the DAC and switches on the schematic.
A case is named by its process, supply and temperature, with the passives of its process corner
unless named (ff_wcs is fast MOS with wcs resistors and capacitors). A blank cell is a figure
that the run did not print, and a run that printed none is listed as a failure.

Bench offset
------------

.. list-table::
   :header-rows: 1

   * - Case
     - offset_mv
     - offset_bracket_uv
   * - tt_1v20_27
     - 0.4279
     - 9.937
   * - ss_1v14_m40
     - -0.7336
     - 10
   * - ff_1v26_85
     - 1.7624
     - 8.99

Bench decision
--------------

.. list-table::
   :header-rows: 1

   * - Case
     - turn_after_low_uv
     - turn_after_high_uv
     - hysteresis_uv
     - decision_1lsb_ns
     - decision_0p1lsb_ns
     - kick_peak_mv
     - kick_residual_uv
   * - tt_1v20_27
     - -112.31
     - -118.16
     - 5.858
     - 1.3267
     - 1.4404
     - 13.975
     - -4.9661
   * - ss_1v14_m40
     - -125.98
     - -127.93
     - 1.954
     - 1.997
     - 2.2911
     - 10.415
     - -3.737
   * - ff_1v26_85
     - -94.727
     - -94.727
     - 0
     - 0.98277
     - 1.0537
     - 18.381
     - -7.0016
