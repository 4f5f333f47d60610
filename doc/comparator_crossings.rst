Comparator crossings
====================

Written by benches/crossings.tcl from ``signoff sim benches/crossings.toml`` runs on the
extracted driver core and comparator, with the DAC and switches on the schematic.
A case is named by its process, supply and temperature, with the passives of its process corner
unless named (ff_wcs is fast MOS with wcs resistors and capacitors). A blank cell is a figure
that the run did not print, and a run that printed none is listed as a failure.

Bench comparator
----------------

.. list-table::
   :header-rows: 1

   * - Case
     - drain_ff
     - t_int_ns
     - decision_ns
     - pair_noise_mv
     - reset_noise_mv
     - noise_mv
   * - tt_1v14_85
     - 181.26
     - 0.76224
     - 1.462
     - 0.10286
     - 0.025664
     - 0.10602
   * - tt_1v26_85
     - 181.06
     - 0.69307
     - 1.2823
     - 0.10649
     - 0.027224
     - 0.10992
   * - tt_1v14_m40
     - 181.05
     - 0.76678
     - 1.477
     - 0.06902
     - 0.014453
     - 0.070517
   * - tt_1v26_m40
     - 180.86
     - 0.68425
     - 1.2447
     - 0.071866
     - 0.015484
     - 0.073515
   * - ss_1v14_85
     - 196.59
     - 1.0447
     - 1.9603
     - 0.095066
     - 0.022763
     - 0.097753
   * - ss_1v26_85
     - 196.39
     - 0.94492
     - 1.6933
     - 0.0986
     - 0.02422
     - 0.10153
   * - ss_1v14_m40
     - 196.36
     - 1.0994
     - 2.0372
     - 0.063674
     - 0.01272
     - 0.064932
   * - ss_1v26_m40
     - 196.16
     - 0.97773
     - 1.6885
     - 0.066367
     - 0.013648
     - 0.067755
   * - ff_1v14_85
     - 165.93
     - 0.57892
     - 1.1182
     - 0.11079
     - 0.028469
     - 0.11439
   * - ff_1v26_85
     - 165.74
     - 0.52958
     - 0.99494
     - 0.11449
     - 0.030112
     - 0.11839
   * - ff_1v14_m40
     - 165.76
     - 0.55627
     - 1.0921
     - 0.074669
     - 0.01622
     - 0.07641
   * - ff_1v26_m40
     - 165.56
     - 0.50032
     - 0.93832
     - 0.077598
     - 0.017315
     - 0.079506
   * - ff_wcs_1v14_85
     - 195.94
     - 0.64384
     - 1.1872
     - 0.10511
     - 0.027921
     - 0.10875
   * - ff_wcs_1v26_85
     - 195.74
     - 0.59109
     - 1.0633
     - 0.10841
     - 0.029422
     - 0.11233
   * - ff_wcs_1v14_m40
     - 195.75
     - 0.61867
     - 1.1585
     - 0.070816
     - 0.015915
     - 0.072582
   * - ff_wcs_1v26_m40
     - 195.55
     - 0.55871
     - 1.0037
     - 0.073442
     - 0.016921
     - 0.075366
   * - ss_bcs_1v14_85
     - 166.59
     - 0.93487
     - 1.8435
     - 0.1005
     - 0.023361
     - 0.10318
   * - ss_bcs_1v26_85
     - 166.39
     - 0.84196
     - 1.5775
     - 0.10446
     - 0.024962
     - 0.1074
   * - ss_bcs_1v14_m40
     - 166.37
     - 0.97932
     - 1.9184
     - 0.06747
     - 0.013109
     - 0.068731
   * - ss_bcs_1v26_m40
     - 166.17
     - 0.86692
     - 1.5674
     - 0.070482
     - 0.014129
     - 0.071885

Bench offset
------------

.. list-table::
   :header-rows: 1

   * - Case
     - offset_mv
   * - tt_1v14_85
     - 1.1524
   * - tt_1v26_85
     - 0.84968
   * - tt_1v14_m40
     - 0.016391
   * - tt_1v26_m40
     - -0.324
   * - ss_1v14_85
     - 0.25743
   * - ss_1v26_85
     - -0.072658
   * - ss_1v14_m40
     - -0.7336
   * - ss_1v26_m40
     - -1.1054
   * - ff_1v14_85
     - 2.0339
   * - ff_1v26_85
     - 1.7624
   * - ff_1v14_m40
     - 0.71672
   * - ff_1v26_m40
     - 0.41438
   * - ff_wcs_1v14_85
     - 0.81428
   * - ff_wcs_1v26_85
     - 0.51401
   * - ff_wcs_1v14_m40
     - -0.27926
   * - ff_wcs_1v26_m40
     - -0.6095
   * - ss_bcs_1v14_85
     - 1.3984
   * - ss_bcs_1v26_85
     - 1.0878
   * - ss_bcs_1v14_m40
     - 0.19842
   * - ss_bcs_1v26_m40
     - -0.1544
