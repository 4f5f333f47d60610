Loop table
==========

Written by benches/crossings.tcl from ``signoff sim benches/crossings.toml`` runs on the
schematic. A blank cell is a run that printed no figure, and is counted as a failure.

Bench loop_table
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27
     - ss_1v14_m40
     - ff_1v26_85
   * - gm1_ms
     - 1.3554
     - 1.6075
     - 1.1716
   * - gm6_ms
     - 3.2966
     - 4.1288
     - 2.681
   * - ce_pf
     - 0.12607
     - 0.12734
     - 0.13471
   * - cl_pf
     - 3.5897
     - 3.6895
     - 3.4139
   * - omega2_mrad
     - 887.18
     - 1081.7
     - 755.5
   * - rule_cc_pf
     - 0.88098
     - 0.85692
     - 0.89424
   * - cc_pf
     - 2.0042
     - 2.2035
     - 1.8048
