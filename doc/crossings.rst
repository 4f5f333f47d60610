Crossings
=========

Written by benches/crossings.tcl from ``signoff sim benches/crossings.toml`` runs on the
schematic. A blank cell is a run that printed no figure, and is counted as a failure.

Bench bias
----------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v14_85
     - ff_1v14_85
     - ff_wcs_1v20_27
     - ss_bcs_1v20_27
   * - bias_ua
     - 9.5746
     - 9.0806
     - 7.9755
     - 13.306
   * - bias_ratio
     - 0.95365
     - 0.90444
     - 0.79437
     - 1.3254

Bench openloop
--------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v14_85
     - ff_1v14_85
     - ff_wcs_1v20_27
     - ss_bcs_1v20_27
   * - out_v
     - 0.61397
     - 0.58866
     - 0.61241
     - 0.58797
   * - offset_mv
     - 0.31916
     - 0.33173
     - 0.15767
     - 0.38338
   * - gain_db
     - 67.489
     - 67.145
     - 72.329
     - 67.367
   * - gain_0v3_db
     - 62.565
     - 63.334
     - 70.581
     - 63.762
   * - gain_0v9_db
     - 64.189
     - 64.498
     - 71.04
     - 67.522

Bench hold_leak
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v14_85
     - ff_1v14_85
     - ff_wcs_1v20_27
     - ss_bcs_1v20_27
   * - track_na
     - 0.5692
     - 1.491
     - 0.22882
     - 0.019071

Bench stability
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v14_85
     - ff_1v14_85
     - ff_wcs_1v20_27
     - ss_bcs_1v20_27
   * - phase_margin_deg
     - 80.553
     - 66.205
     - 79.231
     - 74.616
   * - phase_margin_hold_deg
     - 90.736
     - 78.282
     - 90.792
     - 84.856
   * - pm_out_0v3_deg
     - 83.2
     - 69.959
     - 83.025
     - 76.615
   * - pm_out_0v6_deg
     - 81.525
     - 67.481
     - 80.822
     - 75.266
   * - pm_out_0v9_deg
     - 80.553
     - 66.205
     - 79.231
     - 74.616
   * - out_low_v
     - 0.29503
     - 0.3075
     - 0.29478
     - 0.30807
   * - out_mid_v
     - 0.61397
     - 0.58866
     - 0.61241
     - 0.58797
   * - out_high_v
     - 0.93299
     - 0.86984
     - 0.93005
     - 0.86794
   * - crossover_mhz
     - 22.096
     - 28.409
     - 24.14
     - 37.513
   * - crossover_hold_mhz
     - 22.746
     - 29.382
     - 24.807
     - 38.759

Bench ron
---------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v14_85
     - ff_1v14_85
     - ff_wcs_1v20_27
     - ss_bcs_1v20_27
   * - tgate_0v3_ohm
     - 19.622
     - 15.745
     - 11.798
     - 14.284
   * - tgate_0v6_ohm
     - 44.516
     - 18.502
     - 16.949
     - 40.12
   * - tgate_0v9_ohm
     - 16.91
     - 10.49
     - 10.58
     - 17.273
   * - tgate_max_ohm
     - 44.592
     - 19.833
     - 17.064
     - 41.886
   * - top_0v6_ohm
     - 88.676
     - 36.949
     - 33.829
     - 79.825
   * - path_0v6_ohm
     - 133.19
     - 55.451
     - 50.778
     - 119.94
   * - top_leak_na
     - 0.29373
     - 0.38595
     - 0.050228
     - 0.004939
   * - close9p
     - 1.7195e-9
     - 1.514e-9
     - 1.45e-9
     - 1.6226e-9
   * - open9p
     - 1.1588e-8
     - 1.1448e-8
     - 1.1422e-8
     - 1.154e-8
   * - refoff9p
     - 1.337e-9
     - 1.2525e-9
     - 1.232e-9
     - 1.3019e-9
   * - refon9p
     - 1.2006e-8
     - 1.1787e-8
     - 1.1693e-8
     - 1.1872e-8
   * - close9n
     - 1.717e-9
     - 1.5113e-9
     - 1.4479e-9
     - 1.6204e-9
   * - open9n
     - 1.1588e-8
     - 1.1448e-8
     - 1.1422e-8
     - 1.154e-8
   * - refoff9n
     - 1.3543e-9
     - 1.2601e-9
     - 1.2405e-9
     - 1.3205e-9
   * - refon9n
     - 1.2063e-8
     - 1.1822e-8
     - 1.1726e-8
     - 1.1922e-8
   * - close0p
     - 1.4386e-9
     - 1.3103e-9
     - 1.2798e-9
     - 1.3876e-9
   * - open0p
     - 1.1388e-8
     - 1.1304e-8
     - 1.1291e-8
     - 1.1363e-8
   * - refoff0p
     - 1.2649e-9
     - 1.192e-9
     - 1.1808e-9
     - 1.2435e-9
   * - refon0p
     - 1.1979e-8
     - 1.1752e-8
     - 1.1665e-8
     - 1.1851e-8
   * - close0n
     - 1.4385e-9
     - 1.3101e-9
     - 1.2797e-9
     - 1.3875e-9
   * - open0n
     - 1.1388e-8
     - 1.1304e-8
     - 1.1291e-8
     - 1.1363e-8
   * - refoff0n
     - 1.3381e-9
     - 1.2377e-9
     - 1.2218e-9
     - 1.3078e-9
   * - refon0n
     - 1.2061e-8
     - 1.1805e-8
     - 1.1712e-8
     - 1.1922e-8
   * - break_rise_ps
     - 100.39
     - 72.48
     - 57.891
     - 79.723
   * - break_fall_ps
     - 417.69
     - 338.07
     - 270.81
     - 332.25
   * - tgate_cout_on_ff
     - 371.14
     - 404.34
     - 408.73
     - 371.95
   * - tgate_cbottom_on_ff
     - 370.12
     - 403.47
     - 407.93
     - 371.01
   * - tgate_cout_off_ff
     - 217.08
     - 212.3
     - 209.24
     - 213.8
   * - tgate_cbottom_off_ff
     - 216.06
     - 211.43
     - 208.43
     - 212.86
   * - top_ctop_off_ff
     - 102.88
     - 100.96
     - 99.509
     - 101.34

Bench comparator
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v14_85
     - ff_1v14_85
     - ff_wcs_1v20_27
     - ss_bcs_1v20_27
   * - pair_drain_v
     - 0.96556
     - 0.91197
     - 0.90552
     - 1.0471
   * - pair_density_nv
     - 4.3454
     - 3.77
     - 3.1181
     - 3.6459
   * - clock1
     - 1.88e-8
     - 1.8801e-8
     - 1.8801e-8
     - 1.88e-8
   * - clock2
     - 3.13e-8
     - 3.1301e-8
     - 3.1301e-8
     - 3.13e-8
   * - rise1
     - 2.0286e-8
     - 1.9644e-8
     - 1.9647e-8
     - 2.0077e-8
   * - fall2
     - 3.2716e-8
     - 3.2096e-8
     - 3.2104e-8
     - 3.2517e-8
   * - level0
     - 1.1774e-7
     - 6.344e-6
     - 6.726e-7
     - 7.1973e-9
   * - level1
     - 1.14
     - 1.14
     - 1.2
     - 1.2
   * - level2
     - 1.1868e-7
     - 6.3483e-6
     - 6.7433e-7
     - 7.2752e-9
   * - knee1
     - 1.9715e-8
     - 1.9308e-8
     - 1.9329e-8
     - 1.9573e-8
   * - t_int_ns
     - 0.91447
     - 0.50757
     - 0.5287
     - 0.77209
   * - decision_ns
     - 1.4852
     - 0.84371
     - 0.84615
     - 1.277
   * - sign_plus
     - 1
     - 1
     - 1
     - 1
   * - sign_minus
     - -1
     - -1
     - -1
     - -1
   * - start_low
     - 1
     - 1
     - 1
     - 1
   * - noise_mv
     - 0.10161
     - 0.11832
     - 0.09589
     - 0.092779
   * - kick_level
     - 1.194e-07..1.14
     - 6.3457e-06..1.14
     - 6.7346e-07..1.2
     - 7.7146e-09..1.2
   * - plate_before
     - -0.00059509..0.0044047
     - -0.00024513..0.0047529
     - -0.00035513..0.0046432
     - -0.00091834..0.0040814
   * - offset_mv
     - -0.18466
     - 1.4537
     - -0.25768
     - 0.078086

Bench settling
--------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v14_85
     - ff_1v14_85
   * - error_50ns_mv
     - 0.8954
     - 0.1326
   * - error_40ns_mv
     - 3.704
     - 1.87
   * - settle_ns
     - 58.6
     - 47.79
