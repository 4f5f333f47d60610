Crossings
=========

Written by benches/crossings.tcl from ``signoff sim benches/crossings.toml`` runs on the
extracted driver core, with the DAC, switches and comparator on the schematic.
A case is named by its process, supply and temperature, with the passives of its process corner
unless named (ff_wcs is fast MOS with wcs resistors and capacitors). A blank cell is a figure
that the run did not print, and a run that printed none is listed as a failure.

Bench settling
--------------

.. list-table::
   :header-rows: 1

   * - Case
     - error_50ns_mv
     - error_40ns_mv
     - settle_ns
   * - tt_1v14_85
     - 0.4547
     - 0.364
     - 53.19
   * - tt_1v26_85
     - 0.4274
     - 0.3142
     - 52.19
   * - tt_1v14_m40
     - 0.04525
     - 0.08364
     - 33.13
   * - tt_1v26_m40
     - 0.04635
     - 0.07711
     - 32.19
   * - ss_1v14_85
     - 0.5816
     - 2.518
     - 55.75
   * - ss_1v26_85
     - 0.4265
     - 1.742
     - 53.39
   * - ss_1v14_m40
     - 0.1927
     - 0.9102
     - 46.91
   * - ss_1v26_m40
     - 0.1458
     - 0.5348
     - 43.89
   * - ff_1v14_85
     - 0.3747
     - 4.629
     - 50.41
   * - ff_1v26_85
     - 0.06609
     - 4.843
     - 48.91
   * - ff_1v14_m40
     - 0.02761
     - 0.05381
     - 33.09
   * - ff_1v26_m40
     - 0.02748
     - 0.0503
     - 32.62
   * - ff_wcs_1v14_85
     - 2.741
     - 18.04
     - 71.61
   * - ff_wcs_1v26_85
     - 1.428
     - 16.82
     - 70.39
   * - ff_wcs_1v14_m40
     - 0.1293
     - 0.8393
     - 45.23
   * - ff_wcs_1v26_m40
     - 0.1031
     - 0.7165
     - 43.92
   * - ss_bcs_1v14_85
     - 0.158
     - 0.6488
     - 43.86
   * - ss_bcs_1v26_85
     - 0.1627
     - 0.5791
     - 42.78
   * - ss_bcs_1v14_m40
     - 0.1219
     - 0.1366
     - 27.61
   * - ss_bcs_1v26_m40
     - 0.138
     - 0.1532
     - 26.2

Bench stability
---------------

.. list-table::
   :header-rows: 1

   * - Case
     - phase_margin_deg
     - phase_margin_hold_deg
     - pm_out_0v3_deg
     - pm_out_0v6_deg
     - pm_out_0v9_deg
     - out_low_v
     - out_mid_v
     - out_high_v
     - crossover_mhz
     - crossover_hold_mhz
   * - tt_1v14_85
     - 70.41
     - 81.302
     - 73.659
     - 71.404
     - 70.41
     - 0.30088
     - 0.60153
     - 0.90223
     - 23.974
     - 24.741
   * - tt_1v26_85
     - 69.553
     - 81.113
     - 73.365
     - 71.037
     - 69.553
     - 0.3009
     - 0.60154
     - 0.90226
     - 24.401
     - 25.176
   * - tt_1v14_m40
     - 78.303
     - 89.085
     - 80.868
     - 79.328
     - 78.303
     - 0.30125
     - 0.59967
     - 0.8981
     - 36.36
     - 37.59
   * - tt_1v26_m40
     - 77.709
     - 88.633
     - 80.242
     - 78.591
     - 77.709
     - 0.30126
     - 0.59968
     - 0.89812
     - 37.065
     - 38.225
   * - ss_1v14_85
     - 77.203
     - 87.109
     - 79.834
     - 78.01
     - 77.203
     - 0.29499
     - 0.61394
     - 0.93297
     - 21.221
     - 21.853
   * - ss_1v26_85
     - 76.223
     - 86.745
     - 79.373
     - 77.431
     - 76.223
     - 0.29504
     - 0.61398
     - 0.93303
     - 21.559
     - 22.175
   * - ss_1v14_m40
     - 85.352
     - 95.649
     - 87.791
     - 86.799
     - 85.352
     - 0.29541
     - 0.6119
     - 0.92839
     - 32.091
     - 33.368
   * - ss_1v26_m40
     - 84.493
     - 94.863
     - 86.783
     - 85.515
     - 84.493
     - 0.29545
     - 0.61193
     - 0.92843
     - 32.801
     - 33.816
   * - ff_1v14_85
     - 62.69
     - 74.583
     - 66.577
     - 63.99
     - 62.69
     - 0.30748
     - 0.58864
     - 0.86983
     - 27.047
     - 28.016
   * - ff_1v26_85
     - 61.737
     - 74.497
     - 66.387
     - 63.751
     - 61.737
     - 0.30748
     - 0.58864
     - 0.86984
     - 27.572
     - 28.562
   * - ff_1v14_m40
     - 70.522
     - 81.748
     - 73.185
     - 71.303
     - 70.522
     - 0.30751
     - 0.58677
     - 0.86603
     - 41.24
     - 42.629
   * - ff_1v26_m40
     - 69.718
     - 81.541
     - 72.82
     - 70.883
     - 69.718
     - 0.30751
     - 0.58677
     - 0.86605
     - 42.018
     - 43.397
   * - ff_wcs_1v14_85
     - 71.907
     - 83.368
     - 76.221
     - 73.6
     - 71.907
     - 0.2948
     - 0.61386
     - 0.93281
     - 18.393
     - 18.917
   * - ff_wcs_1v26_85
     - 71.037
     - 83.307
     - 76.047
     - 73.403
     - 71.037
     - 0.29479
     - 0.61385
     - 0.93286
     - 18.765
     - 19.3
   * - ff_wcs_1v14_m40
     - 80.714
     - 92.033
     - 84.169
     - 82.159
     - 80.714
     - 0.29504
     - 0.61159
     - 0.92812
     - 29.43
     - 30.31
   * - ff_wcs_1v26_m40
     - 80.428
     - 91.828
     - 83.82
     - 81.766
     - 80.428
     - 0.29505
     - 0.61159
     - 0.92814
     - 29.964
     - 30.838
   * - ss_bcs_1v14_85
     - 67.774
     - 77.833
     - 70.376
     - 68.353
     - 67.774
     - 0.30809
     - 0.58898
     - 0.87008
     - 29.727
     - 30.762
   * - ss_bcs_1v26_85
     - 67.04
     - 77.712
     - 70.16
     - 67.988
     - 67.04
     - 0.30819
     - 0.58906
     - 0.87015
     - 30.207
     - 31.222
   * - ss_bcs_1v14_m40
     - 74.621
     - 84.389
     - 76.353
     - 75.526
     - 74.621
     - 0.30802
     - 0.5872
     - 0.8664
     - 42.916
     - 44.6
   * - ss_bcs_1v26_m40
     - 73.917
     - 84.025
     - 75.67
     - 74.556
     - 73.917
     - 0.30809
     - 0.58725
     - 0.86645
     - 44.056
     - 45.445

Bench openloop
--------------

.. list-table::
   :header-rows: 1

   * - Case
     - out_v
     - offset_mv
     - gain_db
     - gain_0v3_db
     - gain_0v9_db
   * - tt_1v14_85
     - 0.60153
     - 0.27167
     - 68.072
     - 63.923
     - 66.298
   * - tt_1v26_85
     - 0.60154
     - 0.27809
     - 68.026
     - 63.693
     - 68.027
   * - tt_1v14_m40
     - 0.59967
     - 0.19645
     - 73.543
     - 71.959
     - 72.058
   * - tt_1v26_m40
     - 0.59968
     - 0.20162
     - 73.495
     - 71.739
     - 73.226
   * - ss_1v14_85
     - 0.61394
     - 0.31177
     - 67.649
     - 62.95
     - 64.376
   * - ss_1v26_85
     - 0.61398
     - 0.32334
     - 67.48
     - 62.585
     - 67.598
   * - ss_1v14_m40
     - 0.6119
     - 0.23914
     - 72.953
     - 71.091
     - 70.645
   * - ss_1v26_m40
     - 0.61193
     - 0.24891
     - 72.733
     - 70.672
     - 72.368
   * - ff_1v14_85
     - 0.58864
     - 0.32559
     - 67.255
     - 63.719
     - 64.369
   * - ff_1v26_85
     - 0.58864
     - 0.3288
     - 67.302
     - 63.571
     - 65.673
   * - ff_1v14_m40
     - 0.58677
     - 0.16764
     - 73.575
     - 72.181
     - 72.609
   * - ff_1v26_m40
     - 0.58677
     - 0.17118
     - 73.601
     - 72.057
     - 73.435
   * - ff_wcs_1v14_85
     - 0.61386
     - 0.28715
     - 68.353
     - 66.385
     - 61.407
   * - ff_wcs_1v26_85
     - 0.61385
     - 0.28808
     - 68.522
     - 66.332
     - 64.286
   * - ff_wcs_1v14_m40
     - 0.61159
     - 0.14014
     - 74.753
     - 73.535
     - 72.628
   * - ff_wcs_1v26_m40
     - 0.61159
     - 0.14278
     - 74.832
     - 73.446
     - 74.148
   * - ss_bcs_1v14_85
     - 0.58898
     - 0.44285
     - 64.005
     - 57.841
     - 63.969
   * - ss_bcs_1v26_85
     - 0.58906
     - 0.46791
     - 63.618
     - 57.3
     - 65.014
   * - ss_bcs_1v14_m40
     - 0.5872
     - 0.31691
     - 70.537
     - 68.463
     - 69.72
   * - ss_bcs_1v26_m40
     - 0.58725
     - 0.33574
     - 70.08
     - 67.827
     - 70.295

Bench noise
-----------

.. list-table::
   :header-rows: 1

   * - Case
     - out_v
     - driver_mv
   * - tt_1v14_85
     - 0.60153
     - 0.23971
   * - tt_1v26_85
     - 0.60154
     - 0.23926
   * - tt_1v14_m40
     - 0.59967
     - 0.20538
   * - tt_1v26_m40
     - 0.59968
     - 0.20696
   * - ss_1v14_85
     - 0.61394
     - 0.23241
   * - ss_1v26_85
     - 0.61398
     - 0.2324
   * - ss_1v14_m40
     - 0.6119
     - 0.19348
   * - ss_1v26_m40
     - 0.61193
     - 0.2005
   * - ff_1v14_85
     - 0.58864
     - 0.24881
   * - ff_1v26_85
     - 0.58864
     - 0.24847
   * - ff_1v14_m40
     - 0.58677
     - 0.2144
   * - ff_1v26_m40
     - 0.58677
     - 0.2147
   * - ff_wcs_1v14_85
     - 0.61386
     - 0.22499
   * - ff_wcs_1v26_85
     - 0.61385
     - 0.22468
   * - ff_wcs_1v14_m40
     - 0.61159
     - 0.19563
   * - ff_wcs_1v26_m40
     - 0.61159
     - 0.19596
   * - ss_bcs_1v14_85
     - 0.58898
     - 0.25568
   * - ss_bcs_1v26_85
     - 0.58906
     - 0.25573
   * - ss_bcs_1v14_m40
     - 0.5872
     - 0.2116
   * - ss_bcs_1v26_m40
     - 0.58725
     - 0.21904

Bench bias
----------

.. list-table::
   :header-rows: 1

   * - Case
     - bias_ua
     - bias_ratio
   * - tt_1v14_85
     - 9.0364
     - 0.90004
   * - tt_1v26_85
     - 9.2444
     - 0.92076
   * - tt_1v14_m40
     - 10.988
     - 1.0944
   * - tt_1v26_m40
     - 11.19
     - 1.1145
   * - ss_1v14_85
     - 9.366
     - 0.93287
   * - ss_1v26_85
     - 9.5578
     - 0.95197
   * - ss_1v14_m40
     - 11.19
     - 1.1146
   * - ss_1v26_m40
     - 11.383
     - 1.1338
   * - ff_1v14_85
     - 8.8262
     - 0.87911
   * - ff_1v26_85
     - 9.0547
     - 0.90186
   * - ff_1v14_m40
     - 10.861
     - 1.0818
   * - ff_1v26_m40
     - 11.079
     - 1.1035
   * - ff_wcs_1v14_85
     - 6.8882
     - 0.68607
   * - ff_wcs_1v26_85
     - 7.0624
     - 0.70343
   * - ff_wcs_1v14_m40
     - 8.6856
     - 0.8651
   * - ff_wcs_1v26_m40
     - 8.8576
     - 0.88223
   * - ss_bcs_1v14_85
     - 11.848
     - 1.1801
   * - ss_bcs_1v26_85
     - 12.1
     - 1.2052
   * - ss_bcs_1v14_m40
     - 13.914
     - 1.3858
   * - ss_bcs_1v26_m40
     - 14.158
     - 1.4101

Bench ron
---------

.. list-table::
   :header-rows: 1

   * - Case
     - tgate_0v3_ohm
     - tgate_0v6_ohm
     - tgate_0v9_ohm
     - tgate_max_ohm
     - top_0v6_ohm
     - path_0v6_ohm
     - top_leak_na
     - close9p
     - open9p
     - refoff9p
     - refon9p
     - close9n
     - open9n
     - refoff9n
     - refon9n
     - close0p
     - open0p
     - refoff0p
     - refon0p
     - close0n
     - open0n
     - refoff0n
     - refon0n
     - break_rise_ps
     - break_fall_ps
     - tgate_cout_on_ff
     - tgate_cbottom_on_ff
     - tgate_cout_off_ff
     - tgate_cbottom_off_ff
     - top_ctop_off_ff
   * - tt_1v14_85
     - 17.371
     - 27.034
     - 13.495
     - 27.688
     - 53.935
     - 80.969
     - 0.32644
     - 1.5999e-9
     - 1.1512e-8
     - 1.2895e-9
     - 1.1886e-8
     - 1.5975e-9
     - 1.1512e-8
     - 1.3009e-9
     - 1.1931e-8
     - 1.3679e-9
     - 1.1339e-8
     - 1.2216e-9
     - 1.1855e-8
     - 1.3678e-9
     - 1.1339e-8
     - 1.2793e-9
     - 1.192e-8
     - 88.423
     - 373.48
     - 389.79
     - 388.85
     - 214.61
     - 213.66
     - 101.88
   * - tt_1v26_85
     - 14.227
     - 20.624
     - 13.863
     - 20.723
     - 41.148
     - 61.773
     - 0.41895
     - 1.5196e-9
     - 1.1459e-8
     - 1.2527e-9
     - 1.1787e-8
     - 1.5177e-9
     - 1.1459e-8
     - 1.264e-9
     - 1.1825e-8
     - 1.3198e-9
     - 1.1312e-8
     - 1.2002e-9
     - 1.1758e-8
     - 1.3197e-9
     - 1.1312e-8
     - 1.2476e-9
     - 1.1812e-8
     - 72.145
     - 327.37
     - 398.17
     - 397.4
     - 210.37
     - 209.6
     - 99.827
   * - tt_1v14_m40
     - 11.644
     - 36.435
     - 12.793
     - 36.727
     - 72.542
     - 108.98
     - 0.0063188
     - 1.5388e-9
     - 1.1505e-8
     - 1.2808e-9
     - 1.1766e-8
     - 1.5365e-9
     - 1.1505e-8
     - 1.2972e-9
     - 1.1811e-8
     - 1.3452e-9
     - 1.1337e-8
     - 1.2158e-9
     - 1.1747e-8
     - 1.3451e-9
     - 1.1337e-8
     - 1.2734e-9
     - 1.1812e-8
     - 71.685
     - 261.53
     - 383.82
     - 382.85
     - 212.78
     - 211.81
     - 101.08
   * - tt_1v26_m40
     - 9.1608
     - 20.742
     - 13.518
     - 22.155
     - 41.31
     - 62.051
     - 0.010684
     - 1.4564e-9
     - 1.1443e-8
     - 1.2395e-9
     - 1.1671e-8
     - 1.4545e-9
     - 1.1443e-8
     - 1.2541e-9
     - 1.1707e-8
     - 1.2927e-9
     - 1.1306e-8
     - 1.1918e-9
     - 1.1652e-8
     - 1.2926e-9
     - 1.1306e-8
     - 1.2374e-9
     - 1.1703e-8
     - 55.22
     - 228.55
     - 394.96
     - 394.14
     - 208.53
     - 207.71
     - 99.01
   * - ss_1v14_85
     - 19.622
     - 44.516
     - 16.91
     - 44.592
     - 88.676
     - 133.19
     - 0.29373
     - 1.7195e-9
     - 1.1588e-8
     - 1.337e-9
     - 1.2006e-8
     - 1.717e-9
     - 1.1588e-8
     - 1.3543e-9
     - 1.2063e-8
     - 1.4386e-9
     - 1.1388e-8
     - 1.2649e-9
     - 1.1979e-8
     - 1.4385e-9
     - 1.1388e-8
     - 1.3381e-9
     - 1.2061e-8
     - 100.39
     - 417.69
     - 371.14
     - 370.12
     - 217.08
     - 216.06
     - 102.88
   * - ss_1v26_85
     - 15.587
     - 29.599
     - 17.688
     - 29.815
     - 58.98
     - 88.579
     - 0.3718
     - 1.6107e-9
     - 1.1516e-8
     - 1.2884e-9
     - 1.1877e-8
     - 1.6086e-9
     - 1.1516e-8
     - 1.3047e-9
     - 1.1924e-8
     - 1.3716e-9
     - 1.1349e-8
     - 1.2336e-9
     - 1.185e-8
     - 1.3715e-9
     - 1.1349e-8
     - 1.2916e-9
     - 1.1915e-8
     - 79.905
     - 360.88
     - 382.14
     - 381.31
     - 212.91
     - 212.07
     - 100.86
   * - ss_1v14_m40
     - 13.399
     - 80.282
     - 16.186
     - 86.08
     - 159.27
     - 239.56
     - 0.0017233
     - 1.6486e-9
     - 1.1574e-8
     - 1.3236e-9
     - 1.1869e-8
     - 1.6461e-9
     - 1.1574e-8
     - 1.3467e-9
     - 1.1924e-8
     - 1.4121e-9
     - 1.1384e-8
     - 1.2569e-9
     - 1.1855e-8
     - 1.4119e-9
     - 1.1384e-8
     - 1.3301e-9
     - 1.1937e-8
     - 81.841
     - 295.16
     - 350.04
     - 348.99
     - 214.95
     - 213.9
     - 101.94
   * - ss_1v26_m40
     - 10.096
     - 31.634
     - 17.223
     - 39.277
     - 62.878
     - 94.512
     - 0.0029204
     - 1.5374e-9
     - 1.1491e-8
     - 1.2699e-9
     - 1.1746e-8
     - 1.5354e-9
     - 1.1491e-8
     - 1.2897e-9
     - 1.1789e-8
     - 1.3392e-9
     - 1.1339e-8
     - 1.2223e-9
     - 1.1729e-8
     - 1.3391e-9
     - 1.1339e-8
     - 1.2778e-9
     - 1.1791e-8
     - 61.238
     - 254.46
     - 367.84
     - 366.95
     - 210.81
     - 209.92
     - 99.93
   * - ff_1v14_85
     - 15.745
     - 18.502
     - 10.49
     - 19.833
     - 36.949
     - 55.451
     - 0.38595
     - 1.514e-9
     - 1.1448e-8
     - 1.2525e-9
     - 1.1787e-8
     - 1.5113e-9
     - 1.1448e-8
     - 1.2601e-9
     - 1.1822e-8
     - 1.3103e-9
     - 1.1304e-8
     - 1.192e-9
     - 1.1752e-8
     - 1.3101e-9
     - 1.1304e-8
     - 1.2377e-9
     - 1.1805e-8
     - 72.48
     - 338.07
     - 404.34
     - 403.47
     - 212.3
     - 211.43
     - 100.96
   * - ff_1v26_85
     - 13.29
     - 15.335
     - 10.583
     - 16.037
     - 30.622
     - 45.957
     - 0.51707
     - 1.4536e-9
     - 1.1409e-8
     - 1.2246e-9
     - 1.1709e-8
     - 1.4515e-9
     - 1.1409e-8
     - 1.2323e-9
     - 1.174e-8
     - 1.2751e-9
     - 1.1284e-8
     - 1.1769e-9
     - 1.1679e-8
     - 1.2751e-9
     - 1.1284e-8
     - 1.2152e-9
     - 1.1724e-8
     - 59.898
     - 300.31
     - 410.94
     - 410.23
     - 207.98
     - 207.27
     - 98.86
   * - ff_1v14_m40
     - 10.421
     - 21.119
     - 9.9679
     - 21.119
     - 42.125
     - 63.244
     - 0.022987
     - 1.4555e-9
     - 1.1442e-8
     - 1.2449e-9
     - 1.1678e-8
     - 1.4533e-9
     - 1.1442e-8
     - 1.2557e-9
     - 1.1713e-8
     - 1.2892e-9
     - 1.1301e-8
     - 1.1865e-9
     - 1.1653e-8
     - 1.2891e-9
     - 1.1301e-8
     - 1.2313e-9
     - 1.1705e-8
     - 57.813
     - 236.12
     - 405.31
     - 404.42
     - 210.77
     - 209.88
     - 100.3
   * - ff_1v26_m40
     - 8.5477
     - 14.498
     - 10.462
     - 14.679
     - 28.916
     - 43.414
     - 0.038863
     - 1.3942e-9
     - 1.1396e-8
     - 1.2133e-9
     - 1.1605e-8
     - 1.3924e-9
     - 1.1396e-8
     - 1.2235e-9
     - 1.1634e-8
     - 1.2515e-9
     - 1.1279e-8
     - 1.1694e-9
     - 1.1583e-8
     - 1.2514e-9
     - 1.1279e-8
     - 1.206e-9
     - 1.1624e-8
     - 45.35
     - 208.91
     - 413.29
     - 412.53
     - 206.38
     - 205.63
     - 98.157
   * - ff_wcs_1v14_85
     - 15.745
     - 18.502
     - 10.49
     - 19.833
     - 36.949
     - 55.451
     - 0.38595
     - 1.5141e-9
     - 1.1449e-8
     - 1.2526e-9
     - 1.1786e-8
     - 1.5115e-9
     - 1.1449e-8
     - 1.2601e-9
     - 1.1822e-8
     - 1.3103e-9
     - 1.1304e-8
     - 1.192e-9
     - 1.1751e-8
     - 1.3102e-9
     - 1.1304e-8
     - 1.2377e-9
     - 1.1805e-8
     - 72.485
     - 337.64
     - 404.34
     - 403.47
     - 212.3
     - 211.43
     - 100.96
   * - ff_wcs_1v26_85
     - 13.29
     - 15.335
     - 10.583
     - 16.037
     - 30.622
     - 45.957
     - 0.51707
     - 1.4537e-9
     - 1.1409e-8
     - 1.2246e-9
     - 1.1709e-8
     - 1.4516e-9
     - 1.1409e-8
     - 1.2323e-9
     - 1.174e-8
     - 1.2752e-9
     - 1.1284e-8
     - 1.1769e-9
     - 1.1679e-8
     - 1.2751e-9
     - 1.1284e-8
     - 1.2152e-9
     - 1.1724e-8
     - 59.903
     - 299.99
     - 410.94
     - 410.23
     - 207.98
     - 207.27
     - 98.86
   * - ff_wcs_1v14_m40
     - 10.421
     - 21.119
     - 9.9679
     - 21.119
     - 42.125
     - 63.244
     - 0.022987
     - 1.4556e-9
     - 1.1442e-8
     - 1.245e-9
     - 1.1678e-8
     - 1.4534e-9
     - 1.1442e-8
     - 1.2557e-9
     - 1.1713e-8
     - 1.2892e-9
     - 1.1301e-8
     - 1.1865e-9
     - 1.1653e-8
     - 1.2891e-9
     - 1.1301e-8
     - 1.2313e-9
     - 1.1705e-8
     - 57.82
     - 235.76
     - 405.31
     - 404.42
     - 210.77
     - 209.88
     - 100.3
   * - ff_wcs_1v26_m40
     - 8.5477
     - 14.498
     - 10.462
     - 14.679
     - 28.916
     - 43.414
     - 0.038863
     - 1.3943e-9
     - 1.1396e-8
     - 1.2133e-9
     - 1.1605e-8
     - 1.3925e-9
     - 1.1396e-8
     - 1.2235e-9
     - 1.1634e-8
     - 1.2515e-9
     - 1.1279e-8
     - 1.1694e-9
     - 1.1583e-8
     - 1.2514e-9
     - 1.1279e-8
     - 1.2061e-9
     - 1.1624e-8
     - 45.355
     - 208.64
     - 413.29
     - 412.53
     - 206.38
     - 205.63
     - 98.157
   * - ss_bcs_1v14_85
     - 19.622
     - 44.516
     - 16.91
     - 44.592
     - 88.676
     - 133.19
     - 0.29373
     - 1.7193e-9
     - 1.1588e-8
     - 1.3369e-9
     - 1.2006e-8
     - 1.7168e-9
     - 1.1588e-8
     - 1.3543e-9
     - 1.2063e-8
     - 1.4386e-9
     - 1.1388e-8
     - 1.2649e-9
     - 1.1979e-8
     - 1.4385e-9
     - 1.1388e-8
     - 1.3381e-9
     - 1.2061e-8
     - 100.38
     - 418.09
     - 371.14
     - 370.12
     - 217.08
     - 216.06
     - 102.88
   * - ss_bcs_1v26_85
     - 15.587
     - 29.599
     - 17.688
     - 29.815
     - 58.98
     - 88.579
     - 0.3718
     - 1.6106e-9
     - 1.1516e-8
     - 1.2884e-9
     - 1.1877e-8
     - 1.6085e-9
     - 1.1516e-8
     - 1.3047e-9
     - 1.1924e-8
     - 1.3716e-9
     - 1.1349e-8
     - 1.2336e-9
     - 1.185e-8
     - 1.3715e-9
     - 1.1349e-8
     - 1.2916e-9
     - 1.1915e-8
     - 79.9
     - 361.21
     - 382.14
     - 381.31
     - 212.91
     - 212.07
     - 100.86
   * - ss_bcs_1v14_m40
     - 13.399
     - 80.282
     - 16.186
     - 86.08
     - 159.27
     - 239.56
     - 0.0017233
     - 1.6485e-9
     - 1.1573e-8
     - 1.3235e-9
     - 1.1869e-8
     - 1.646e-9
     - 1.1573e-8
     - 1.3467e-9
     - 1.1924e-8
     - 1.4121e-9
     - 1.1384e-8
     - 1.2569e-9
     - 1.1855e-8
     - 1.4119e-9
     - 1.1384e-8
     - 1.3301e-9
     - 1.1937e-8
     - 81.83
     - 295.44
     - 350.04
     - 348.99
     - 214.95
     - 213.9
     - 101.94
   * - ss_bcs_1v26_m40
     - 10.096
     - 31.634
     - 17.223
     - 39.277
     - 62.878
     - 94.512
     - 0.0029204
     - 1.5373e-9
     - 1.1491e-8
     - 1.2699e-9
     - 1.1746e-8
     - 1.5352e-9
     - 1.1491e-8
     - 1.2897e-9
     - 1.1789e-8
     - 1.3392e-9
     - 1.1339e-8
     - 1.2223e-9
     - 1.1729e-8
     - 1.3391e-9
     - 1.1339e-8
     - 1.2778e-9
     - 1.1791e-8
     - 61.231
     - 254.83
     - 367.84
     - 366.95
     - 210.81
     - 209.92
     - 99.93

Bench hold_leak
---------------

.. list-table::
   :header-rows: 1

   * - Case
     - track_na
   * - tt_1v14_85
     - 0.7406
   * - tt_1v26_85
     - 0.79069
   * - tt_1v14_m40
     - 0.030107
   * - tt_1v26_m40
     - 0.039433
   * - ss_1v14_85
     - 0.5692
   * - ss_1v26_85
     - 0.64709
   * - ss_1v14_m40
     - 0.008247
   * - ss_1v26_m40
     - 0.010967
   * - ff_1v14_85
     - 1.491
   * - ff_1v26_85
     - 1.1999
   * - ff_1v14_m40
     - 0.10994
   * - ff_1v26_m40
     - 0.14179
   * - ff_wcs_1v14_85
     - 1.491
   * - ff_wcs_1v26_85
     - 1.1999
   * - ff_wcs_1v14_m40
     - 0.10994
   * - ff_wcs_1v26_m40
     - 0.14179
   * - ss_bcs_1v14_85
     - 0.5692
   * - ss_bcs_1v26_85
     - 0.64709
   * - ss_bcs_1v14_m40
     - 0.008247
   * - ss_bcs_1v26_m40
     - 0.010967

Bench comparator
----------------

.. list-table::
   :header-rows: 1

   * - Case
     - pair_drain_v
     - pair_density_nv
     - clock1
     - clock2
     - rise1
     - fall2
     - level0
     - level1
     - level2
     - knee1
     - t_int_ns
     - decision_ns
     - sign_plus
     - sign_minus
     - start_low
     - noise_mv
     - kick_level
     - plate_before
     - offset_mv
   * - tt_1v14_85
     - 0.93541
     - 4.0163
     - 1.88e-8
     - 3.13e-8
     - 1.9902e-8
     - 3.2344e-8
     - 1.0003e-6
     - 1.14
     - 1.0004e-6
     - 1.9467e-8
     - 0.66659
     - 1.1015
     - 1
     - -1
     - 1
     - 0.11
     - 9.9887e-07..1.14
     - -0.00042438..0.0045751
     - 0.65009
   * - tt_1v26_85
     - 1.0424
     - 3.9647
     - 1.88e-8
     - 3.13e-8
     - 1.9784e-8
     - 3.2237e-8
     - 9.5873e-7
     - 1.26
     - 9.6148e-7
     - 1.9409e-8
     - 0.60887
     - 0.98377
     - 1
     - -1
     - 1
     - 0.11362
     - 9.5939e-07..1.26
     - -0.0004096..0.0045896
     - 0.31274
   * - tt_1v14_m40
     - 0.92663
     - 2.7029
     - 1.88e-8
     - 3.13e-8
     - 1.9924e-8
     - 3.2367e-8
     - 6.0721e-9
     - 1.14
     - 6.1402e-9
     - 1.9472e-8
     - 0.6716
     - 1.1237
     - 1
     - -1
     - 1
     - 0.073749
     - 6.463e-09..1.14
     - -0.00077177..0.004228
     - -0.3613
   * - tt_1v26_m40
     - 1.0295
     - 2.6585
     - 1.88e-8
     - 3.13e-8
     - 1.9767e-8
     - 3.2222e-8
     - 8.6637e-9
     - 1.26
     - 8.759e-9
     - 1.9403e-8
     - 0.60258
     - 0.96658
     - 1
     - -1
     - 1
     - 0.076581
     - 8.9228e-09..1.26
     - -0.00076804..0.0042316
     - -0.70957
   * - ss_1v14_85
     - 0.96556
     - 4.3454
     - 1.88e-8
     - 3.13e-8
     - 2.0286e-8
     - 3.2716e-8
     - 1.1774e-7
     - 1.14
     - 1.1868e-7
     - 1.9715e-8
     - 0.91447
     - 1.4852
     - 1
     - -1
     - 1
     - 0.10161
     - 1.194e-07..1.14
     - -0.00059509..0.0044047
     - -0.18466
   * - ss_1v26_85
     - 1.0738
     - 4.2864
     - 1.88e-8
     - 3.13e-8
     - 2.011e-8
     - 3.2555e-8
     - 1.1294e-7
     - 1.26
     - 1.1401e-7
     - 1.9632e-8
     - 0.83158
     - 1.3097
     - 1
     - -1
     - 1
     - 0.10511
     - 1.1422e-07..1.26
     - -0.00059152..0.0044082
     - -0.53301
   * - ss_1v14_m40
     - 0.96891
     - 2.9858
     - 1.88e-8
     - 3.13e-8
     - 2.0371e-8
     - 3.2804e-8
     - 1.382e-9
     - 1.14
     - 1.382e-9
     - 1.9768e-8
     - 0.9672
     - 1.5705
     - 1
     - -1
     - 1
     - 0.067887
     - 1.9019e-09..1.14
     - -0.0058747..-0.00087485
     - -1.0504
   * - ss_1v26_m40
     - 1.0746
     - 2.9348
     - 1.88e-8
     - 3.13e-8
     - 2.0132e-8
     - 3.2581e-8
     - 2.1254e-9
     - 1.26
     - 2.1254e-9
     - 1.9666e-8
     - 0.86507
     - 1.3311
     - 1
     - -1
     - 1
     - 0.070556
     - 2.4238e-09..1.26
     - -0.0058739..-0.00087396
     - -1.4404
   * - ff_1v14_85
     - 0.91197
     - 3.77
     - 1.8801e-8
     - 3.1301e-8
     - 1.9644e-8
     - 3.2096e-8
     - 6.344e-6
     - 1.14
     - 6.3483e-6
     - 1.9308e-8
     - 0.50757
     - 0.84371
     - 1
     - -1
     - 1
     - 0.11832
     - 6.3457e-06..1.14
     - -0.00024513..0.0047529
     - 1.4537
   * - ff_1v26_85
     - 1.0189
     - 3.7262
     - 1.8801e-8
     - 3.1301e-8
     - 1.9563e-8
     - 3.2022e-8
     - 6.2128e-6
     - 1.26
     - 6.2164e-6
     - 1.9266e-8
     - 0.46594
     - 0.76204
     - 1
     - -1
     - 1
     - 0.12206
     - 6.2143e-06..1.26
     - -0.00018598..0.0048114
     - 1.1607
   * - ff_1v14_m40
     - 0.8887
     - 2.4906
     - 1.88e-8
     - 3.13e-8
     - 1.9629e-8
     - 3.2082e-8
     - 4.0392e-8
     - 1.14
     - 4.0405e-8
     - 1.9288e-8
     - 0.48713
     - 0.82876
     - 1
     - -1
     - 1
     - 0.079792
     - 4.0158e-08..1.14
     - -0.00067638..0.0043229
     - 0.31994
   * - ff_1v26_m40
     - 0.99051
     - 2.4546
     - 1.8801e-8
     - 3.1301e-8
     - 1.9525e-8
     - 3.1987e-8
     - 4.9105e-8
     - 1.26
     - 4.9642e-8
     - 1.9241e-8
     - 0.44021
     - 0.72454
     - 1
     - -1
     - 1
     - 0.082726
     - 4.9315e-08..1.26
     - -0.00065961..0.0043393
     - -0.015279
   * - ff_wcs_1v14_85
     - 0.86903
     - 3.7717
     - 1.8801e-8
     - 3.1301e-8
     - 1.9712e-8
     - 3.2164e-8
     - 6.344e-6
     - 1.14
     - 6.3484e-6
     - 1.9372e-8
     - 0.57159
     - 0.91167
     - 1
     - -1
     - 1
     - 0.11155
     - 6.3457e-06..1.14
     - -0.00018952..0.0048083
     - 0.37674
   * - ff_wcs_1v26_85
     - 0.97343
     - 3.7273
     - 1.8801e-8
     - 3.1301e-8
     - 1.9629e-8
     - 3.2089e-8
     - 6.2128e-6
     - 1.26
     - 6.2165e-6
     - 1.9327e-8
     - 0.52645
     - 0.82883
     - 1
     - -1
     - 1
     - 0.11487
     - 6.2143e-06..1.26
     - -0.00013051..0.0048664
     - 0.08383
   * - ff_wcs_1v14_m40
     - 0.84253
     - 2.491
     - 1.88e-8
     - 3.13e-8
     - 1.9696e-8
     - 3.2149e-8
     - 4.0399e-8
     - 1.14
     - 4.0413e-8
     - 1.9349e-8
     - 0.54811
     - 0.8956
     - 1
     - -1
     - 1
     - 0.075236
     - 4.0147e-08..1.14
     - -0.0055517..-0.00055252
     - -0.57201
   * - ff_wcs_1v26_m40
     - 0.94101
     - 2.455
     - 1.8801e-8
     - 3.1301e-8
     - 1.959e-8
     - 3.2052e-8
     - 4.9105e-8
     - 1.26
     - 4.9651e-8
     - 1.9298e-8
     - 0.49717
     - 0.78975
     - 1
     - -1
     - 1
     - 0.077855
     - 4.9557e-08..1.26
     - -0.0055344..-0.00053551
     - -0.90693
   * - ss_bcs_1v14_85
     - 0.9934
     - 4.3457
     - 1.88e-8
     - 3.13e-8
     - 2.0167e-8
     - 3.2598e-8
     - 1.1777e-7
     - 1.14
     - 1.1866e-7
     - 1.9607e-8
     - 0.80704
     - 1.367
     - 1
     - -1
     - 1
     - 0.10817
     - 1.194e-07..1.14
     - -0.00072336..0.0042764
     - 0.78022
   * - ss_bcs_1v26_85
     - 1.1035
     - 4.2866
     - 1.88e-8
     - 3.13e-8
     - 1.9995e-8
     - 3.244e-8
     - 1.1294e-7
     - 1.26
     - 1.1398e-7
     - 1.9531e-8
     - 0.73103
     - 1.1945
     - 1
     - -1
     - 1
     - 0.11211
     - 1.1355e-07..1.26
     - -0.00072014..0.0042796
     - 0.47135
   * - ss_bcs_1v14_m40
     - 0.99573
     - 2.986
     - 1.88e-8
     - 3.13e-8
     - 2.0247e-8
     - 3.2679e-8
     - 1.382e-9
     - 1.14
     - 1.382e-9
     - 1.965e-8
     - 0.8494
     - 1.4464
     - 1
     - -1
     - 1
     - 0.072446
     - 1.9702e-09..1.14
     - -0.0010647..0.0039353
     - -0.26423
   * - ss_bcs_1v26_m40
     - 1.1036
     - 2.9348
     - 1.88e-8
     - 3.13e-8
     - 2.0009e-8
     - 3.2458e-8
     - 2.1254e-9
     - 1.26
     - 2.1254e-9
     - 1.9557e-8
     - 0.7566
     - 1.2085
     - 1
     - -1
     - 1
     - 0.075446
     - 2.7352e-09..1.26
     - -0.0010642..0.0039357
     - -0.61475
