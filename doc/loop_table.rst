Loop table
==========

Written by benches/crossings.tcl from ``signoff sim benches/crossings.toml`` runs on the
schematic.
A case is named by its process, supply and temperature, with the passives of its process corner
unless named (ff_wcs is fast MOS with wcs resistors and capacitors). A blank cell is a figure
that the run did not print, and a run that printed none is listed as a failure.

Bench loop_table
----------------

.. list-table::
   :header-rows: 1

   * - Case
     - gain_code
     - trim_gain
     - gm1_ms
     - gm6_ms
     - ce_pf
     - cl_pf
     - omega2_mrad
     - rule_cc_pf
     - cc_pf
   * - tt_1v20_27
     - 4
     - 1.9959
     - 1.3553
     - 3.2966
     - 0.12606
     - 3.5897
     - 887.19
     - 0.88093
     - 2.0042
   * - ss_1v14_m40
     - 1
     - 1.955
     - 1.6074
     - 4.1405
     - 0.12749
     - 3.6884
     - 1085.1
     - 0.85428
     - 2.2035
   * - ff_1v26_85
     - 6
     - 1.9683
     - 1.1714
     - 2.675
     - 0.1345
     - 3.4143
     - 753.79
     - 0.89617
     - 1.8048
