Crossings
=========

Written by benches/crossings.tcl from ``signoff sim benches/crossings.toml`` runs on the
extracted driver core and comparator, with the DAC and switches on the schematic.
A case is named by its process, supply and temperature, with the passives of its process corner
unless named (ff_wcs is fast MOS with wcs resistors and capacitors). A blank cell is a figure
that the run did not print, and a run that printed none is listed as a failure.

Bench settling
--------------

.. list-table::
   :header-rows: 1

   * - Case
     - gain_code
     - trim_gain
     - error_50ns_mv
     - error_40ns_mv
     - settle_ns
   * - tt_1v14_85
     - 3
     - 1.956
     - 0.1312
     - 0.5707
     - 41.05
   * - tt_1v26_85
     - 3
     - 1.956
     - 0.134
     - 0.1074
     - 39.29
   * - tt_1v14_m40
     - 4
     - 1.9895
     - 0.02193
     - 0.04842
     - 32.26
   * - tt_1v26_m40
     - 4
     - 1.9895
     - 0.01817
     - 0.03482
     - 30.92
   * - ss_1v14_85
     - 1
     - 1.9748
     - 0.226
     - 1.464
     - 48.59
   * - ss_1v26_85
     - 1
     - 1.9748
     - 0.1577
     - 0.9597
     - 46.38
   * - ss_1v14_m40
     - 1
     - 1.955
     - 0.05765
     - 0.5478
     - 42.79
   * - ss_1v26_m40
     - 1
     - 1.9549
     - 0.04025
     - 0.2633
     - 39.56
   * - ff_1v14_85
     - 6
     - 1.9683
     - 0.2246
     - 2.509
     - 49.56
   * - ff_1v26_85
     - 6
     - 1.9684
     - 0.0233
     - 2.951
     - 48.12
   * - ff_1v14_m40
     - 6
     - 1.9583
     - 0.01745
     - 0.01557
     - 26.53
   * - ff_1v26_m40
     - 6
     - 1.9584
     - 0.01918
     - 0.01751
     - 30.75
   * - ff_wcs_1v14_85
     - 1
     - 1.975
     - 1.018
     - 10.54
     - 53.05
   * - ff_wcs_1v26_85
     - 1
     - 1.9751
     - 0.5172
     - 9.439
     - 50.99
   * - ff_wcs_1v14_m40
     - 1
     - 1.9552
     - 0.04365
     - 0.3733
     - 41.17
   * - ff_wcs_1v26_m40
     - 1
     - 1.9553
     - 0.03728
     - 0.2814
     - 39.86
   * - ss_bcs_1v14_85
     - 6
     - 1.967
     - 0.1115
     - 0.2869
     - 35.34
   * - ss_bcs_1v26_85
     - 6
     - 1.9669
     - 0.1196
     - 0.3588
     - 41.25
   * - ss_bcs_1v14_m40
     - 6
     - 1.9578
     - 0.0593
     - 0.03257
     - 31.3
   * - ss_bcs_1v26_m40
     - 6
     - 1.9577
     - 0.08003
     - 0.06142
     - 27.71

Bench stability
---------------

.. list-table::
   :header-rows: 1

   * - Case
     - gain_code
     - trim_gain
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
     - 3
     - 1.956
     - 71.005
     - 81.884
     - 74.102
     - 71.978
     - 71.005
     - 0.30329
     - 0.59666
     - 0.89008
     - 24.36
     - 25.296
   * - tt_1v26_85
     - 3
     - 1.956
     - 70.09
     - 81.71
     - 73.769
     - 71.572
     - 70.09
     - 0.30331
     - 0.59667
     - 0.89011
     - 24.828
     - 25.741
   * - tt_1v14_m40
     - 4
     - 1.9895
     - 79.228
     - 89.725
     - 81.645
     - 80.196
     - 79.228
     - 0.30125
     - 0.59967
     - 0.8981
     - 36.259
     - 37.914
   * - tt_1v26_m40
     - 4
     - 1.9895
     - 78.403
     - 89.265
     - 80.833
     - 79.236
     - 78.403
     - 0.30126
     - 0.59968
     - 0.89812
     - 37.127
     - 38.558
   * - ss_1v14_85
     - 1
     - 1.9748
     - 76.993
     - 87.179
     - 79.634
     - 77.977
     - 76.993
     - 0.30251
     - 0.5987
     - 0.89496
     - 22.111
     - 23.027
   * - ss_1v26_85
     - 1
     - 1.9748
     - 76.145
     - 86.87
     - 79.103
     - 77.325
     - 76.145
     - 0.30256
     - 0.59873
     - 0.895
     - 22.536
     - 23.37
   * - ss_1v14_m40
     - 1
     - 1.955
     - 86.199
     - 95.833
     - 88.278
     - 87.481
     - 86.199
     - 0.30311
     - 0.59635
     - 0.8896
     - 33.216
     - 35.375
   * - ss_1v26_m40
     - 1
     - 1.9549
     - 84.635
     - 95.147
     - 86.703
     - 85.557
     - 84.635
     - 0.30315
     - 0.59638
     - 0.88963
     - 34.347
     - 35.886
   * - ff_1v14_85
     - 6
     - 1.9683
     - 64.591
     - 76.031
     - 68.208
     - 65.699
     - 64.591
     - 0.30283
     - 0.59806
     - 0.8933
     - 26.511
     - 27.511
   * - ff_1v26_85
     - 6
     - 1.9684
     - 63.484
     - 75.935
     - 67.993
     - 65.413
     - 63.484
     - 0.30283
     - 0.59806
     - 0.89333
     - 27.042
     - 28.052
   * - ff_1v14_m40
     - 6
     - 1.9583
     - 72.213
     - 83.169
     - 74.828
     - 72.977
     - 72.213
     - 0.3027
     - 0.59645
     - 0.8902
     - 40.282
     - 41.865
   * - ff_1v26_m40
     - 6
     - 1.9584
     - 71.466
     - 82.93
     - 74.358
     - 72.429
     - 71.466
     - 0.30271
     - 0.59645
     - 0.89021
     - 41.109
     - 42.614
   * - ff_wcs_1v14_85
     - 1
     - 1.975
     - 71.519
     - 83.462
     - 75.882
     - 73.391
     - 71.519
     - 0.30234
     - 0.59862
     - 0.89483
     - 19.296
     - 19.948
   * - ff_wcs_1v26_85
     - 1
     - 1.9751
     - 70.772
     - 83.429
     - 75.713
     - 73.2
     - 70.772
     - 0.30233
     - 0.59861
     - 0.89485
     - 19.695
     - 20.351
   * - ff_wcs_1v14_m40
     - 1
     - 1.9552
     - 80.776
     - 92.317
     - 83.982
     - 82.046
     - 80.776
     - 0.30277
     - 0.59605
     - 0.88934
     - 30.898
     - 32.118
   * - ff_wcs_1v26_m40
     - 1
     - 1.9553
     - 80.267
     - 92.159
     - 83.61
     - 81.629
     - 80.267
     - 0.30277
     - 0.59606
     - 0.88935
     - 31.531
     - 32.683
   * - ss_bcs_1v14_85
     - 6
     - 1.967
     - 69.949
     - 79.243
     - 72.127
     - 70.233
     - 69.949
     - 0.30347
     - 0.59841
     - 0.89356
     - 28.902
     - 30.134
   * - ss_bcs_1v26_85
     - 6
     - 1.9669
     - 68.845
     - 79.05
     - 71.726
     - 69.634
     - 68.845
     - 0.30358
     - 0.59848
     - 0.89364
     - 29.455
     - 30.59
   * - ss_bcs_1v14_m40
     - 6
     - 1.9578
     - 77.116
     - 85.757
     - 78.687
     - 78.016
     - 77.116
     - 0.30323
     - 0.59689
     - 0.89057
     - 41.432
     - 43.797
   * - ss_bcs_1v26_m40
     - 6
     - 1.9577
     - 75.501
     - 85.242
     - 77.194
     - 76.11
     - 75.501
     - 0.30331
     - 0.59694
     - 0.89062
     - 42.878
     - 44.622

Bench openloop
--------------

.. list-table::
   :header-rows: 1

   * - Case
     - gain_code
     - trim_gain
     - out_v
     - offset_mv
     - gain_db
     - gain_0v3_db
     - gain_0v9_db
   * - tt_1v14_85
     - 3
     - 1.956
     - 0.59666
     - 0.27332
     - 68.011
     - 63.986
     - 66.662
   * - tt_1v26_85
     - 3
     - 1.956
     - 0.59667
     - 0.27979
     - 67.959
     - 63.759
     - 68.055
   * - tt_1v14_m40
     - 4
     - 1.9895
     - 0.59967
     - 0.19649
     - 73.541
     - 71.957
     - 72.056
   * - tt_1v26_m40
     - 4
     - 1.9895
     - 0.59968
     - 0.20169
     - 73.493
     - 71.736
     - 73.223
   * - ss_1v14_85
     - 1
     - 1.9748
     - 0.5987
     - 0.31711
     - 67.469
     - 63.188
     - 66.224
   * - ss_1v26_85
     - 1
     - 1.9748
     - 0.59873
     - 0.32881
     - 67.284
     - 62.831
     - 67.717
   * - ss_1v14_m40
     - 1
     - 1.955
     - 0.59635
     - 0.24216
     - 72.825
     - 71.116
     - 71.582
   * - ss_1v26_m40
     - 1
     - 1.9549
     - 0.59638
     - 0.25202
     - 72.586
     - 70.701
     - 72.494
   * - ff_1v14_85
     - 6
     - 1.9683
     - 0.59806
     - 0.32219
     - 67.357
     - 63.634
     - 63.625
   * - ff_1v26_85
     - 6
     - 1.9684
     - 0.59806
     - 0.32547
     - 67.415
     - 63.485
     - 65.421
   * - ff_1v14_m40
     - 6
     - 1.9583
     - 0.59645
     - 0.16603
     - 73.661
     - 72.185
     - 72.32
   * - ff_1v26_m40
     - 6
     - 1.9584
     - 0.59645
     - 0.16961
     - 73.695
     - 72.058
     - 73.403
   * - ff_wcs_1v14_85
     - 1
     - 1.975
     - 0.59862
     - 0.29178
     - 68.268
     - 66.48
     - 63.296
   * - ff_wcs_1v26_85
     - 1
     - 1.9751
     - 0.59861
     - 0.29265
     - 68.42
     - 66.439
     - 64.947
   * - ff_wcs_1v14_m40
     - 1
     - 1.9552
     - 0.59605
     - 0.14259
     - 74.629
     - 73.516
     - 73.294
   * - ff_wcs_1v26_m40
     - 1
     - 1.9553
     - 0.59606
     - 0.14522
     - 74.692
     - 73.429
     - 74.256
   * - ss_bcs_1v14_85
     - 6
     - 1.967
     - 0.59841
     - 0.43808
     - 64.154
     - 57.629
     - 63.26
   * - ss_bcs_1v26_85
     - 6
     - 1.9669
     - 0.59848
     - 0.46304
     - 63.776
     - 57.082
     - 65.026
   * - ss_bcs_1v14_m40
     - 6
     - 1.9578
     - 0.59689
     - 0.31454
     - 70.632
     - 68.435
     - 69.318
   * - ss_bcs_1v26_m40
     - 6
     - 1.9577
     - 0.59694
     - 0.33328
     - 70.185
     - 67.795
     - 70.264

Bench noise
-----------

.. list-table::
   :header-rows: 1

   * - Case
     - gain_code
     - trim_gain
     - out_v
     - driver_mv
   * - tt_1v14_85
     - 3
     - 1.956
     - 0.59666
     - 0.23249
   * - tt_1v26_85
     - 3
     - 1.956
     - 0.59667
     - 0.23312
   * - tt_1v14_m40
     - 4
     - 1.9895
     - 0.59967
     - 0.1942
   * - tt_1v26_m40
     - 4
     - 1.9895
     - 0.59968
     - 0.19975
   * - ss_1v14_85
     - 1
     - 1.9748
     - 0.5987
     - 0.21852
   * - ss_1v26_85
     - 1
     - 1.9748
     - 0.59873
     - 0.22113
   * - ss_1v14_m40
     - 1
     - 1.955
     - 0.59635
     - 0.17039
   * - ss_1v26_m40
     - 1
     - 1.9549
     - 0.59638
     - 0.18573
   * - ff_1v14_85
     - 6
     - 1.9683
     - 0.59806
     - 0.24769
   * - ff_1v26_85
     - 6
     - 1.9684
     - 0.59806
     - 0.24781
   * - ff_1v14_m40
     - 6
     - 1.9583
     - 0.59645
     - 0.21008
   * - ff_1v26_m40
     - 6
     - 1.9584
     - 0.59645
     - 0.21219
   * - ff_wcs_1v14_85
     - 1
     - 1.975
     - 0.59862
     - 0.21799
   * - ff_wcs_1v26_85
     - 1
     - 1.9751
     - 0.59861
     - 0.21806
   * - ff_wcs_1v14_m40
     - 1
     - 1.9552
     - 0.59605
     - 0.18627
   * - ff_wcs_1v26_m40
     - 1
     - 1.9553
     - 0.59606
     - 0.18835
   * - ss_bcs_1v14_85
     - 6
     - 1.967
     - 0.59841
     - 0.2472
   * - ss_bcs_1v26_85
     - 6
     - 1.9669
     - 0.59848
     - 0.25014
   * - ss_bcs_1v14_m40
     - 6
     - 1.9578
     - 0.59689
     - 0.19157
   * - ss_bcs_1v26_m40
     - 6
     - 1.9577
     - 0.59694
     - 0.2088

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
     - 215.74
     - 242.78
     - 0.081612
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
     - 27.227
   * - tt_1v26_85
     - 14.227
     - 20.624
     - 13.863
     - 20.723
     - 164.59
     - 185.22
     - 0.10474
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
     - 26.689
   * - tt_1v14_m40
     - 11.644
     - 36.435
     - 12.793
     - 36.727
     - 290.17
     - 326.6
     - 0.0015795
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
     - 26.995
   * - tt_1v26_m40
     - 9.1608
     - 20.742
     - 13.518
     - 22.155
     - 165.24
     - 185.98
     - 0.0026708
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
     - 26.456
   * - ss_1v14_85
     - 19.622
     - 44.516
     - 16.91
     - 44.592
     - 354.7
     - 399.22
     - 0.073433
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
     - 27.547
   * - ss_1v26_85
     - 15.587
     - 29.599
     - 17.688
     - 29.815
     - 235.92
     - 265.52
     - 0.092953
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
     - 27.015
   * - ss_1v14_m40
     - 13.399
     - 80.282
     - 16.186
     - 86.08
     - 637.1
     - 717.38
     - 0.00043067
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
     - 27.276
   * - ss_1v26_m40
     - 10.096
     - 31.634
     - 17.223
     - 39.277
     - 251.51
     - 283.15
     - 0.00072994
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
     - 26.75
   * - ff_1v14_85
     - 15.745
     - 18.502
     - 10.49
     - 19.833
     - 147.8
     - 166.3
     - 0.09649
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
     - 26.929
   * - ff_1v26_85
     - 13.29
     - 15.335
     - 10.583
     - 16.037
     - 122.49
     - 137.82
     - 0.12927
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
     - 26.381
   * - ff_1v14_m40
     - 10.421
     - 21.119
     - 9.9679
     - 21.119
     - 168.5
     - 189.62
     - 0.0057466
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
     - 26.734
   * - ff_1v26_m40
     - 8.5477
     - 14.498
     - 10.462
     - 14.679
     - 115.66
     - 130.16
     - 0.0097156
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
     - 26.179
   * - ff_wcs_1v14_85
     - 15.745
     - 18.502
     - 10.49
     - 19.833
     - 147.8
     - 166.3
     - 0.09649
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
     - 26.929
   * - ff_wcs_1v26_85
     - 13.29
     - 15.335
     - 10.583
     - 16.037
     - 122.49
     - 137.82
     - 0.12927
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
     - 26.381
   * - ff_wcs_1v14_m40
     - 10.421
     - 21.119
     - 9.9679
     - 21.119
     - 168.5
     - 189.62
     - 0.0057466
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
     - 26.734
   * - ff_wcs_1v26_m40
     - 8.5477
     - 14.498
     - 10.462
     - 14.679
     - 115.66
     - 130.16
     - 0.0097156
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
     - 26.179
   * - ss_bcs_1v14_85
     - 19.622
     - 44.516
     - 16.91
     - 44.592
     - 354.7
     - 399.22
     - 0.073433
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
     - 27.547
   * - ss_bcs_1v26_85
     - 15.587
     - 29.599
     - 17.688
     - 29.815
     - 235.92
     - 265.52
     - 0.092953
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
     - 27.015
   * - ss_bcs_1v14_m40
     - 13.399
     - 80.282
     - 16.186
     - 86.08
     - 637.1
     - 717.38
     - 0.00043067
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
     - 27.276
   * - ss_bcs_1v26_m40
     - 10.096
     - 31.634
     - 17.223
     - 39.277
     - 251.51
     - 283.15
     - 0.00072994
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
     - 26.75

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
     - pair_gm_ms
     - pair_density_nv
     - drain_ff
     - drain_mismatch_ff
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
     - integration_gain
     - pair_noise_mv
     - reset_noise_mv
     - noise_mv
   * - tt_1v14_85
     - 0.93541
     - 2.1643
     - 4.0163
     - 181.26
     - 0.06
     - 1.88e-8
     - 3.13e-8
     - 2.0262e-8
     - 3.2691e-8
     - 9.9488e-7
     - 1.14
     - 1.0289e-6
     - 1.9563e-8
     - 0.76224
     - 1.462
     - 1
     - -1
     - 1
     - 9.1015
     - 0.10286
     - 0.025664
     - 0.10602
   * - tt_1v26_85
     - 1.0424
     - 2.2427
     - 3.9647
     - 181.06
     - 0.059
     - 1.88e-8
     - 3.13e-8
     - 2.0083e-8
     - 3.2522e-8
     - 9.8783e-7
     - 1.26
     - 9.8827e-7
     - 1.9493e-8
     - 0.69307
     - 1.2823
     - 1
     - -1
     - 1
     - 8.5846
     - 0.10649
     - 0.027224
     - 0.10992
   * - tt_1v14_m40
     - 0.92663
     - 3.0806
     - 2.7029
     - 181.05
     - 0.058
     - 1.88e-8
     - 3.13e-8
     - 2.0277e-8
     - 3.2723e-8
     - 5.7453e-9
     - 1.14
     - 6.1479e-9
     - 1.9567e-8
     - 0.76678
     - 1.477
     - 1
     - -1
     - 1
     - 13.047
     - 0.06902
     - 0.014453
     - 0.070517
   * - tt_1v26_m40
     - 1.0295
     - 3.2207
     - 2.6585
     - 180.86
     - 0.059
     - 1.88e-8
     - 3.13e-8
     - 2.0045e-8
     - 3.2493e-8
     - 8.2633e-9
     - 1.26
     - 8.6832e-9
     - 1.9485e-8
     - 0.68425
     - 1.2447
     - 1
     - -1
     - 1
     - 12.185
     - 0.071866
     - 0.015484
     - 0.073515
   * - ss_1v14_85
     - 0.96556
     - 1.8542
     - 4.3454
     - 196.59
     - 0.06
     - 1.88e-8
     - 3.13e-8
     - 2.0761e-8
     - 3.3195e-8
     - 1.2354e-7
     - 1.14
     - 1.2357e-7
     - 1.9845e-8
     - 1.0447
     - 1.9603
     - 1
     - -1
     - 1
     - 9.8532
     - 0.095066
     - 0.022763
     - 0.097753
   * - ss_1v26_85
     - 1.0738
     - 1.9257
     - 4.2864
     - 196.39
     - 0.06
     - 1.88e-8
     - 3.13e-8
     - 2.0494e-8
     - 3.2933e-8
     - 1.1206e-7
     - 1.26
     - 1.1841e-7
     - 1.9745e-8
     - 0.94492
     - 1.6933
     - 1
     - -1
     - 1
     - 9.2652
     - 0.0986
     - 0.02422
     - 0.10153
   * - ss_1v14_m40
     - 0.96891
     - 2.5425
     - 2.9858
     - 196.36
     - 0.059
     - 1.88e-8
     - 3.13e-8
     - 2.0838e-8
     - 3.3314e-8
     - 1.2819e-9
     - 1.14
     - 1.2977e-9
     - 1.99e-8
     - 1.0994
     - 2.0372
     - 1
     - -1
     - 1
     - 14.236
     - 0.063674
     - 0.01272
     - 0.064932
   * - ss_1v26_m40
     - 1.0746
     - 2.6632
     - 2.9348
     - 196.16
     - 0.059
     - 1.88e-8
     - 3.13e-8
     - 2.0489e-8
     - 3.2945e-8
     - 1.9963e-9
     - 1.26
     - 2.0127e-9
     - 1.9778e-8
     - 0.97773
     - 1.6885
     - 1
     - -1
     - 1
     - 13.274
     - 0.066367
     - 0.013648
     - 0.067755
   * - ff_1v14_85
     - 0.91197
     - 2.4579
     - 3.77
     - 165.93
     - 0.059
     - 1.88e-8
     - 3.13e-8
     - 1.9919e-8
     - 3.2353e-8
     - 6.4036e-6
     - 1.14
     - 6.4051e-6
     - 1.9379e-8
     - 0.57892
     - 1.1182
     - 1
     - -1
     - 1
     - 8.5752
     - 0.11079
     - 0.028469
     - 0.11439
   * - ff_1v26_85
     - 1.0189
     - 2.5388
     - 3.7262
     - 165.74
     - 0.059
     - 1.88e-8
     - 3.13e-8
     - 1.9795e-8
     - 3.224e-8
     - 6.2662e-6
     - 1.26
     - 6.2673e-6
     - 1.933e-8
     - 0.52958
     - 0.99494
     - 1
     - -1
     - 1
     - 8.1122
     - 0.11449
     - 0.030112
     - 0.11839
   * - ff_1v14_m40
     - 0.8887
     - 3.6206
     - 2.4906
     - 165.76
     - 0.058
     - 1.88e-8
     - 3.13e-8
     - 1.9893e-8
     - 3.2336e-8
     - 4.1547e-8
     - 1.14
     - 4.1554e-8
     - 1.9357e-8
     - 0.55627
     - 1.0921
     - 1
     - -1
     - 1
     - 12.151
     - 0.074669
     - 0.01622
     - 0.07641
   * - ff_1v26_m40
     - 0.99051
     - 3.7686
     - 2.4546
     - 165.56
     - 0.058
     - 1.88e-8
     - 3.13e-8
     - 1.9739e-8
     - 3.219e-8
     - 4.776e-8
     - 1.26
     - 5.0729e-8
     - 1.9301e-8
     - 0.50032
     - 0.93832
     - 1
     - -1
     - 1
     - 11.389
     - 0.077598
     - 0.017315
     - 0.079506
   * - ff_wcs_1v14_85
     - 0.86903
     - 2.4488
     - 3.7717
     - 195.94
     - 0.058
     - 1.88e-8
     - 3.13e-8
     - 1.9988e-8
     - 3.2424e-8
     - 6.4042e-6
     - 1.14
     - 6.4057e-6
     - 1.9444e-8
     - 0.64384
     - 1.1872
     - 1
     - -1
     - 1
     - 8.0465
     - 0.10511
     - 0.027921
     - 0.10875
   * - ff_wcs_1v26_85
     - 0.97343
     - 2.5299
     - 3.7273
     - 195.74
     - 0.059
     - 1.88e-8
     - 3.13e-8
     - 1.9864e-8
     - 3.231e-8
     - 6.2667e-6
     - 1.26
     - 6.2679e-6
     - 1.9391e-8
     - 0.59109
     - 1.0633
     - 1
     - -1
     - 1
     - 7.6398
     - 0.10841
     - 0.029422
     - 0.11233
   * - ff_wcs_1v14_m40
     - 0.84253
     - 3.6054
     - 2.491
     - 195.75
     - 0.057
     - 1.88e-8
     - 3.13e-8
     - 1.9959e-8
     - 3.2403e-8
     - 4.1548e-8
     - 1.14
     - 4.1556e-8
     - 1.9419e-8
     - 0.61867
     - 1.1585
     - 1
     - -1
     - 1
     - 11.395
     - 0.070816
     - 0.015915
     - 0.072582
   * - ff_wcs_1v26_m40
     - 0.94101
     - 3.7531
     - 2.455
     - 195.55
     - 0.058
     - 1.88e-8
     - 3.13e-8
     - 1.9804e-8
     - 3.2256e-8
     - 4.776e-8
     - 1.26
     - 5.073e-8
     - 1.9359e-8
     - 0.55871
     - 1.0037
     - 1
     - -1
     - 1
     - 10.723
     - 0.073442
     - 0.016921
     - 0.075366
   * - ss_bcs_1v14_85
     - 0.9934
     - 1.8585
     - 4.3457
     - 166.59
     - 0.06
     - 1.88e-8
     - 3.13e-8
     - 2.0644e-8
     - 3.3076e-8
     - 1.2353e-7
     - 1.14
     - 1.2356e-7
     - 1.9735e-8
     - 0.93487
     - 1.8435
     - 1
     - -1
     - 1
     - 10.43
     - 0.1005
     - 0.023361
     - 0.10318
   * - ss_bcs_1v26_85
     - 1.1035
     - 1.9301
     - 4.2866
     - 166.39
     - 0.06
     - 1.88e-8
     - 3.13e-8
     - 2.0378e-8
     - 3.2815e-8
     - 1.1206e-7
     - 1.26
     - 1.184e-7
     - 1.9642e-8
     - 0.84196
     - 1.5775
     - 1
     - -1
     - 1
     - 9.7666
     - 0.10446
     - 0.024962
     - 0.1074
   * - ss_bcs_1v14_m40
     - 0.99573
     - 2.5492
     - 2.986
     - 166.37
     - 0.059
     - 1.88e-8
     - 3.13e-8
     - 2.0719e-8
     - 3.3194e-8
     - 1.2819e-9
     - 1.14
     - 1.2977e-9
     - 1.978e-8
     - 0.97932
     - 1.9184
     - 1
     - -1
     - 1
     - 15.006
     - 0.06747
     - 0.013109
     - 0.068731
   * - ss_bcs_1v26_m40
     - 1.1036
     - 2.6703
     - 2.9348
     - 166.17
     - 0.059
     - 1.88e-8
     - 3.13e-8
     - 2.0368e-8
     - 3.2822e-8
     - 1.9963e-9
     - 1.26
     - 2.0127e-9
     - 1.9667e-8
     - 0.86692
     - 1.5674
     - 1
     - -1
     - 1
     - 13.931
     - 0.070482
     - 0.014129
     - 0.071885
