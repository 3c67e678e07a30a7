Crossings
=========

The five sign-off corners pair slow with cold and low supply, fast with hot and high supply, and the two skews with their worst capacitors and temperatures. The crossings below take the other combinations that the specification's ranges allow, and the bench of every binding row runs once at each of them, in each band where the row has one, with the mismatch rows over the same 30 fixed seeds as in sign-off. They are driven by ``crossings/crossings.toml`` through ``make crossings``, which CI does not run. The rows and limits are those of ``signoff/lpf.toml`` and its locked limits. The limits on noise, power and the offset's sigma hold at the typical corner only, so at the crossings those rows are printed as stretch rows and gate nothing.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply (V)
     - temperature (°C)
     - resistors and capacitors
   * - ss_0c_hv
     - ss
     - 0.945
     - 0
     - typical
   * - ss_70c_lv
     - ss
     - 0.855
     - 70
     - typical
   * - ff_70c_lv
     - ff
     - 0.855
     - 70
     - typical
   * - ff_0c_hv
     - ff
     - 0.945
     - 0
     - typical
   * - sf_0c_lv, sf_70c_lv
     - sf
     - 0.855
     - 0 and 70
     - typical
   * - fs_0c_lv, fs_70c_lv
     - fs
     - 0.855
     - 0 and 70
     - typical
   * - ss_0c_lv_rc_low
     - ss
     - 0.855
     - 0
     - low
   * - ff_70c_hv_rc_high
     - ff
     - 0.945
     - 70
     - high

Results
-------

The table comes from ``make crossings`` at revision 15f2b07, which runs ``signoff run crossings/crossings.toml`` (SIGNOFF PASS) and prints the table with ``analysis/crossings.py``. Where the netlist column says "extracted", the OTA is the extracted layout in every position of the testbench, and the bias, precharge, capacitor switch, level shifter and buffer cells are schematics. The ``buffer`` testbench holds only the bias and the buffer. A mismatch row gives the least and greatest of its samples at each crossing. A value outside its limit is marked "(miss)". The logic supply is 1.6 V at the low-supply crossings and 1.95 V at the high-supply ones, and the band rows run with their band set on the pins, as in sign-off.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_0c_hv
     - ss_70c_lv
     - ff_70c_lv
     - ff_0c_hv
     - sf_0c_lv
     - sf_70c_lv
     - fs_0c_lv
     - fs_70c_lv
     - ss_0c_lv_rc_low
     - ff_70c_hv_rc_high
     - netlist
   * - f3db
     - ≥ 70 and ≤ 140 Hz
     - 91.73
     - 113.1
     - 107.2
     - 90
     - 99.74
     - 114.5
     - 83.56
     - 107.3
     - 100.3
     - 98.35
     - extracted
   * - gain_2hz
     - ≥ -1 and ≤ 0.5 dB
     - -0.1193
     - -0.1558
     - -0.1563
     - -0.1173
     - -0.1289
     - -0.174
     - -0.1217
     - -0.1431
     - -0.1245
     - -0.1472
     - extracted
   * - stability
     - ≤ 1 dB
     - 0.02326
     - 0.001854
     - 0.0003536
     - 0.005535
     - 0.03972
     - 0.0003044
     - 0.001566
     - 3.454e-05
     - 0.07829
     - 0.0005146
     - extracted
   * - thd
     - ≤ 1 %
     - 0.8449
     - 0.4993
     - 0.4681
     - 0.7971
     - 0.8481
     - 0.4704
     - 0.8458
     - 0.5094
     - 0.8034
     - 0.4925
     - extracted
   * - noise (stretch)
     - ≤ 150 uVrms
     - 129.6
     - 124.9
     - 135.8
     - 136.1
     - 120
     - 127
     - 144.7
     - 130.9
     - 125.5
     - 138.4
     - extracted
   * - model_f3db
     - ≤ 5 %
     - 0.3098
     - 0.5674
     - 1.483
     - 0.06777
     - 0.3313
     - 1.752
     - 0.412
     - 0.7911
     - 0.1235
     - 1.505
     - model against extracted
   * - q_factor
     - ≥ 0.64 and ≤ 0.78
     - 0.75
     - 0.7235
     - 0.6666
     - 0.7333
     - 0.7581
     - 0.6674
     - 0.7287
     - 0.713
     - 0.7765
     - 0.6548
     - extracted
   * - isccm_gain
     - ≥ 0.1 dB
     - 14.43
     - 5.638
     - 6.855
     - 12.44
     - 11.45
     - 7.136
     - 14.41
     - 5.707
     - 13.85
     - 7.117
     - extracted
   * - fbb_gain
     - ≥ 0.1 dB
     - 11.64
     - 1.592
     - 0.7782
     - 9.014
     - 8
     - 0.5977
     - 11.79
     - 1.794
     - 11.12
     - 0.8765
     - extracted
   * - buffer_swing
     - ≤ 1 %
     - 0.06125
     - 0.01281
     - 0.002809
     - 0.01812
     - 0.01288
     - 0.002401
     - 0.08335
     - 0.01786
     - 0.06079
     - 0.003382
     - schematic
   * - unit_current
     - ≥ 0.88 and ≤ 1.16
     - 0.987
     - 1.012
     - 1.027
     - 1.008
     - 0.9914
     - 1.018
     - 0.9924
     - 1.019
     - 0.9811
     - 1.032
     - schematic
   * - startup
     - ≤ 20 ms
     - 17.12
     - 10.95
     - 8.003
     - 14.65
     - 16.58
     - 10.6
     - 14.82
     - 10.43
     - 16.22
     - 3.995
     - extracted
   * - startup_offset
     - ≤ 20 ms
     - 17.5
     - 11.23
     - 8.216
     - 15
     - 16.96
     - 10.68
     - 15.13
     - 10.27
     - 16.7
     - 7.337
     - extracted
   * - repower
     - ≤ 20 ms
     - 10.98
     - 8.004
     - 7.714
     - 12.27
     - 11.19
     - 8.485
     - 15.73
     - 15.14
     - 12.63
     - 7.872
     - extracted
   * - startup_vcm_late
     - ≤ 20 ms
     - 12.52
     - 8.495
     - 6.823
     - 10.47
     - 12.46
     - 8.463
     - 10.11
     - 6.616
     - 11.55
     - 7.315
     - extracted
   * - pair_vds
     - ≥ 0 mV
     - 88.77
     - 58.9
     - 39.25
     - 40.01
     - 172.5
     - 121
     - 27.31
     - 20.58
     - 88.77
     - 39.27
     - extracted
   * - input_junction
     - ≤ 1 %
     - 0.0001467
     - 0.2756
     - 0.3005
     - 0.0004151
     - 5.059e-05
     - 0.2501
     - 0.0003202
     - 0.309
     - 0.0001499
     - 0.3015
     - extracted
   * - power (stretch)
     - ≤ 0.4 uW
     - 0.3185
     - 0.368
     - 0.4111 (miss)
     - 0.3378
     - 0.2767
     - 0.3654
     - 0.3067
     - 0.4639 (miss)
     - 0.2824
     - 0.4672 (miss)
     - extracted
   * - offset_sigma (stretch)
     - ≤ 6 mV
     - 4.595
     - 4.747
     - 5.017
     - 4.906
     - 4.516
     - 4.799
     - 4.809
     - 4.838
     - 4.599
     - 5.01
     - extracted
   * - f3db_mismatch
     - ≥ 70 and ≤ 140 Hz
     - 88 to 94.62 (30 samples)
     - 109.3 to 116 (30 samples)
     - 103.3 to 110.2 (30 samples)
     - 86.42 to 92.71 (30 samples)
     - 95.7 to 102.7 (30 samples)
     - 110.1 to 117.9 (30 samples)
     - 80.14 to 86.28 (30 samples)
     - 104 to 110.2 (30 samples)
     - 96.3 to 103.2 (30 samples)
     - 94.92 to 101 (30 samples)
     - extracted
   * - gain_2hz_mismatch
     - ≥ -1 and ≤ 0.5 dB
     - -0.2768 to 0.06367 (30 samples)
     - -0.2623 to -0.001464 (30 samples)
     - -0.257 to -0.002566 (30 samples)
     - -0.2472 to 0.06092 (30 samples)
     - -0.2863 to 0.05626 (30 samples)
     - -0.2828 to -0.01222 (30 samples)
     - -0.2479 to 0.05705 (30 samples)
     - -0.2408 to 0.003671 (30 samples)
     - -0.2828 to 0.05844 (30 samples)
     - -0.2464 to 0.006817 (30 samples)
     - extracted
   * - f3db_eeg
     - ≥ 28 and ≤ 56 Hz
     - 37.13
     - 45.62
     - 44.27
     - 36.98
     - 40.65
     - 47.16
     - 34.54
     - 45.01
     - 40.69
     - 40.46
     - extracted
   * - gain_2hz_eeg
     - ≥ -1 and ≤ 0.5 dB
     - -0.117
     - -0.1759
     - -0.1861
     - -0.1169
     - -0.1278
     - -0.205
     - -0.1183
     - -0.1505
     - -0.1213
     - -0.1765
     - extracted
   * - q_factor_eeg
     - ≥ 0.64 and ≤ 0.78
     - 0.748
     - 0.7028
     - 0.6595
     - 0.7416
     - 0.7613
     - 0.6637
     - 0.7369
     - 0.7058
     - 0.7721
     - 0.6487
     - extracted
   * - thd_eeg
     - ≤ 1 %
     - 0.8483
     - 0.5023
     - 0.4655
     - 0.801
     - 0.8232
     - 0.4939
     - 0.8586
     - 0.5056
     - 0.8038
     - 0.4964
     - extracted
   * - noise_eeg (stretch)
     - ≤ 150 uVrms
     - 131.7
     - 132.1
     - 149.1
     - 138.6
     - 123.4
     - 144.2
     - 143.2
     - 131.4
     - 127.4
     - 151.8 (miss)
     - extracted
   * - power_eeg (stretch)
     - ≤ 0.2 uW
     - 0.09657
     - 0.1122
     - 0.1421
     - 0.1026
     - 0.08237
     - 0.112
     - 0.09597
     - 0.1934
     - 0.08535
     - 0.1664
     - extracted
   * - startup_eeg
     - ≤ 50 ms
     - 32.55
     - 19.76
     - 11.06
     - 26.4
     - 32.67
     - 19.06
     - 25.54
     - 17.4
     - 30.32
     - 5.247
     - extracted
   * - pair_vds_eeg
     - ≥ 0 mV
     - 87.06
     - 57.26
     - 29.08
     - 37.9
     - 170.4
     - 111.6
     - 27.96
     - 4.751
     - 87.06
     - 29.11
     - extracted
   * - input_junction_eeg
     - ≤ 1 %
     - 0.0004823
     - 0.5976
     - 0.6436
     - 0.0009376
     - 0.0001792
     - 0.5591
     - 0.0007788
     - 0.6834
     - 0.0004828
     - 0.6478
     - extracted
   * - model_f3db_eeg
     - ≤ 5 %
     - 0.08914
     - 1.011
     - 0.2969
     - 0.4395
     - 0.1128
     - 0.7645
     - 0.8756
     - 0.2985
     - 0.08993
     - 0.4156
     - model against extracted
   * - offset_sigma_eeg (stretch)
     - ≤ 6 mV
     - 4.91
     - 5.188
     - 5.582
     - 5.226
     - 4.833
     - 5.487
     - 5.089
     - 5.198
     - 4.911
     - 5.576
     - extracted
   * - f3db_mismatch_eeg
     - ≥ 28 and ≤ 56 Hz
     - 35.47 to 38.51 (30 samples)
     - 44.01 to 47.13 (30 samples)
     - 42.64 to 45.57 (30 samples)
     - 35.4 to 38.26 (30 samples)
     - 38.89 to 42.18 (30 samples)
     - 45.28 to 48.64 (30 samples)
     - 32.99 to 35.76 (30 samples)
     - 43.49 to 46.32 (30 samples)
     - 38.91 to 42.19 (30 samples)
     - 38.97 to 41.67 (30 samples)
     - extracted
   * - gain_2hz_mismatch_eeg
     - ≥ -1 and ≤ 0.5 dB
     - -0.3023 to 0.1271 (30 samples)
     - -0.3142 to 0.006938 (30 samples)
     - -0.3062 to -0.002274 (30 samples)
     - -0.2764 to 0.1125 (30 samples)
     - -0.3097 to 0.1146 (30 samples)
     - -0.3477 to -0.01189 (30 samples)
     - -0.2812 to 0.1101 (30 samples)
     - -0.2706 to 0.02725 (30 samples)
     - -0.3074 to 0.1224 (30 samples)
     - -0.2959 to 0.00781 (30 samples)
     - extracted
   * - f3db_emg
     - ≥ 350 and ≤ 700 Hz
     - 429.8
     - 542.2
     - 560.9
     - 424.6
     - 462.1
     - 601.7
     - 399.1
     - 521.7
     - 458.9
     - 526.2
     - extracted
   * - gain_2hz_emg
     - ≥ -1 and ≤ 0.5 dB
     - -0.1254
     - -0.1619
     - -0.1603
     - -0.1241
     - -0.1393
     - -0.174
     - -0.1285
     - -0.1526
     - -0.1325
     - -0.148
     - extracted
   * - q_factor_emg
     - ≥ 0.64 and ≤ 0.78
     - 0.6999
     - 0.7273
     - 0.7183
     - 0.6841
     - 0.7098
     - 0.7241
     - 0.6906
     - 0.729
     - 0.7388
     - 0.6862
     - extracted
   * - thd_emg
     - ≤ 1 %
     - 0.6894
     - 0.3862
     - 0.3385
     - 0.5972
     - 0.8776
     - 0.3815
     - 0.6136
     - 0.3666
     - 0.6766
     - 0.3545
     - extracted
   * - noise_emg (stretch)
     - ≤ 200 uVrms
     - 264 (miss)
     - 254.1 (miss)
     - 258.1 (miss)
     - 275.7 (miss)
     - 246.9 (miss)
     - 235.3 (miss)
     - 293 (miss)
     - 269 (miss)
     - 265 (miss)
     - 257.1 (miss)
     - extracted
   * - power_emg (stretch)
     - ≤ 0.6 uW
     - 0.4816
     - 0.5537
     - 0.6071 (miss)
     - 0.512
     - 0.4183
     - 0.5518
     - 0.461
     - 0.6553 (miss)
     - 0.4263
     - 0.6868 (miss)
     - extracted
   * - startup_emg
     - ≤ 20 ms
     - 12.63
     - 7.338
     - 5.551
     - 10.04
     - 12.41
     - 7.25
     - 9.773
     - 5.733
     - 11.93
     - 5.599
     - extracted
   * - pair_vds_emg
     - ≥ 0 mV
     - 95.48
     - 61.87
     - 42.75
     - 37.89
     - 179.6
     - 132
     - 27.39
     - 34.76
     - 95.46
     - 42.76
     - extracted
   * - input_junction_emg
     - ≤ 1 %
     - 4.843e-05
     - 0.05473
     - 0.06844
     - 7.58e-05
     - 0.0002147
     - 0.03305
     - 4.401e-05
     - 0.06559
     - 5.097e-05
     - 0.06858
     - extracted
   * - model_f3db_emg
     - ≤ 5 %
     - 0.8078
     - 1.651
     - 1.621
     - 0.9385
     - 1.144
     - 0.7869
     - 0.8689
     - 1.909
     - 1.051
     - 1.292
     - model against extracted
   * - offset_sigma_emg (stretch)
     - ≤ 6 mV
     - 5.677
     - 5.745
     - 6.001 (miss)
     - 6.063 (miss)
     - 5.551
     - 5.697
     - 5.965
     - 5.87
     - 5.675
     - 5.997
     - extracted
   * - f3db_mismatch_emg
     - ≥ 350 and ≤ 700 Hz
     - 411 to 447.6 (30 samples)
     - 521.7 to 558.9 (30 samples)
     - 539.4 to 576.3 (30 samples)
     - 406.3 to 440.8 (30 samples)
     - 440.9 to 480.8 (30 samples)
     - 576.7 to 621.1 (30 samples)
     - 382.8 to 413.9 (30 samples)
     - 503.8 to 536.5 (30 samples)
     - 439.7 to 476.9 (30 samples)
     - 506 to 540.9 (30 samples)
     - extracted
   * - gain_2hz_mismatch_emg
     - ≥ -1 and ≤ 0.5 dB
     - -0.2763 to 0.06656 (30 samples)
     - -0.2652 to -0.004374 (30 samples)
     - -0.2576 to -0.003896 (30 samples)
     - -0.2594 to 0.06138 (30 samples)
     - -0.2884 to 0.04718 (30 samples)
     - -0.2832 to -0.01006 (30 samples)
     - -0.2702 to 0.05809 (30 samples)
     - -0.2469 to -0.003121 (30 samples)
     - -0.2839 to 0.05872 (30 samples)
     - -0.2432 to 0.008852 (30 samples)
     - extracted
   * - f3db_both_high
     - ≥ 70 and ≤ 140 Hz
     - 91.73
     - 113.1
     - 107.2
     - 90
     - 99.74
     - 114.5
     - 83.56
     - 107.3
     - 100.3
     - 98.35
     - extracted
   * - sink_vds
     - ≥ 0 mV
     - 140.5 to 252.3 (4 samples)
     - 119.3 to 254.2 (4 samples)
     - 272.1 to 415.9 (4 samples)
     - 294.7 to 414.8 (4 samples)
     - 2.747 to 111.8 (4 samples)
     - 70.66 to 202.4 (4 samples)
     - 259.4 to 381.5 (4 samples)
     - 324.3 to 472 (4 samples)
     - 52.03 to 163.1 (4 samples)
     - 360.9 to 505.2 (4 samples)
     - extracted
   * - ok_in_dips
     - ≤ 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted

Every binding row and every project row holds at every crossing, the mismatch samples and the band rows among them. The marks are on stretch rows only, whose limits the specification sets at the typical corner. Power reaches 0.467 µW in ECG and 0.687 µW in EMG at ff, 70 °C, 0.945 V with high R and C. The input noise reaches 144.7 µVrms in ECG at fs, 0 °C, 0.855 V, and 151.8 µVrms in EEG at ff, 70 °C with high R and C, and in EMG it lies between 235 and 293 µVrms everywhere, as at tt. The EMG offset sigma reads 6.06 mV at ff, 0 °C, 0.945 V. The EEG Q comes nearest its limit, 0.649 at ff, 70 °C, 0.945 V with high R and C, where the first EEG units read 0.631 and were mended. The bias sinks keep the least margin over 4 U_T, 2.7 mV, in EMG at sf, 0 °C, 0.855 V, and the EEG pair 4.8 mV at fs, 70 °C, 0.855 V. The restart row comes nearest its limit at fs, 0 °C and 0.855 V, 15.7 ms, and ``ok`` behaved in every supply dip at every crossing.

Grid of corners
---------------

``make grid`` runs ``filter_ac`` and ``thd`` in ECG over 5 processes, low and high R and C, both ends of the supply and both ends of the temperature range, 40 points, through ``crossings/grid.toml``, and prints Q beside f3db and THD. It ran at revision ae3c5a7, and no point misses a limit. f3db spans 75.6 Hz (fs, high R and C, 0.855 V, 0 °C) to 129.4 Hz (sf, low R and C, 0.945 V, 70 °C), and THD reaches 0.914 % (ss, high R and C, 0.855 V, 0 °C). Q has no limit at the grid points and spans 0.650 to 0.788, above the 0.78 that ``q_factor`` holds at the sign-off corners at sf, low R and C, 0.945 V, 0 °C, where the response peaks by 0.11 dB.

Generated by make grid from signoff sim at revision ae3c5a7 (extracted). Each line is one point of 10 process and R and C corners, 2 supplies and 2 temperatures, and a value outside its row's limit is marked (miss).

.. list-table::
   :header-rows: 1

   * - process
     - R and C
     - supply (V)
     - temperature (°C)
     - f3db (Hz)
     - gain_2hz (dB)
     - stability (dB)
     - thd (%)
     - Q
   * - tt
     - low
     - 0.855
     - 0
     - 99.05
     - -0.1231
     - 0.05513
     - 0.7817
     - 0.766
   * - tt
     - low
     - 0.855
     - 70
     - 122.8
     - -0.1537
     - 0.0009775
     - 0.4442
     - 0.720
   * - tt
     - low
     - 0.945
     - 0
     - 100.2
     - -0.1177
     - 0.05544
     - 0.7675
     - 0.766
   * - tt
     - low
     - 0.945
     - 70
     - 124.7
     - -0.1452
     - 0.003027
     - 0.4381
     - 0.724
   * - tt
     - high
     - 0.855
     - 0
     - 80.88
     - -0.1236
     - 2.735e-05
     - 0.8904
     - 0.719
   * - tt
     - high
     - 0.855
     - 70
     - 100.1
     - -0.1541
     - 0.0002924
     - 0.5262
     - 0.680
   * - tt
     - high
     - 0.945
     - 0
     - 81.77
     - -0.1182
     - 2.61e-05
     - 0.8743
     - 0.719
   * - tt
     - high
     - 0.945
     - 70
     - 101.5
     - -0.1455
     - 0.0002525
     - 0.5146
     - 0.684
   * - ss
     - low
     - 0.855
     - 0
     - 100.3
     - -0.1245
     - 0.07829
     - 0.8034
     - 0.776
   * - ss
     - low
     - 0.855
     - 70
     - 125.4
     - -0.1556
     - 0.02838
     - 0.4579
     - 0.747
   * - ss
     - low
     - 0.945
     - 0
     - 101.6
     - -0.1191
     - 0.07915
     - 0.7873
     - 0.777
   * - ss
     - low
     - 0.945
     - 70
     - 127.2
     - -0.1473
     - 0.03505
     - 0.4506
     - 0.751
   * - ss
     - high
     - 0.855
     - 0
     - 82.04
     - -0.125
     - 0.0009166
     - 0.9142
     - 0.727
   * - ss
     - high
     - 0.855
     - 70
     - 102.3
     - -0.1559
     - 0.000105
     - 0.5405
     - 0.703
   * - ss
     - high
     - 0.945
     - 0
     - 83.1
     - -0.1195
     - 0.0009947
     - 0.897
     - 0.727
   * - ss
     - high
     - 0.945
     - 70
     - 103.8
     - -0.1476
     - 7.531e-05
     - 0.5305
     - 0.706
   * - ff
     - low
     - 0.855
     - 0
     - 98.68
     - -0.1227
     - 0.0395
     - 0.7513
     - 0.758
   * - ff
     - low
     - 0.855
     - 70
     - 119.2
     - -0.1561
     - 0.0001785
     - 0.4267
     - 0.685
   * - ff
     - low
     - 0.945
     - 0
     - 99.78
     - -0.1171
     - 0.04019
     - 0.7424
     - 0.758
   * - ff
     - low
     - 0.945
     - 70
     - 121.1
     - -0.1468
     - 0.0001452
     - 0.4187
     - 0.690
   * - ff
     - high
     - 0.855
     - 0
     - 80.56
     - -0.1232
     - 0.0001033
     - 0.8594
     - 0.712
   * - ff
     - high
     - 0.855
     - 70
     - 96.74
     - -0.1565
     - 0.0005681
     - 0.5104
     - 0.650
   * - ff
     - high
     - 0.945
     - 0
     - 81.41
     - -0.1176
     - 9.797e-05
     - 0.8472
     - 0.712
   * - ff
     - high
     - 0.945
     - 70
     - 98.35
     - -0.1472
     - 0.0005146
     - 0.4925
     - 0.655
   * - sf
     - low
     - 0.855
     - 0
     - 110.3
     - -0.1288
     - 0.1066
     - 0.79
     - 0.785
   * - sf
     - low
     - 0.855
     - 70
     - 127.4
     - -0.1738
     - 0.000152
     - 0.433
     - 0.686
   * - sf
     - low
     - 0.945
     - 0
     - 112.4
     - -0.1215
     - 0.1137
     - 0.7524
     - 0.788
   * - sf
     - low
     - 0.945
     - 70
     - 129.4
     - -0.1635
     - 0.0001298
     - 0.4254
     - 0.690
   * - sf
     - high
     - 0.855
     - 0
     - 90.29
     - -0.1291
     - 0.006399
     - 0.9018
     - 0.735
   * - sf
     - high
     - 0.855
     - 70
     - 103.3
     - -0.1742
     - 0.0004912
     - 0.5071
     - 0.651
   * - sf
     - high
     - 0.945
     - 0
     - 91.92
     - -0.1218
     - 0.008212
     - 0.8683
     - 0.736
   * - sf
     - high
     - 0.945
     - 70
     - 105
     - -0.1639
     - 0.0004541
     - 0.4995
     - 0.654
   * - fs
     - low
     - 0.855
     - 0
     - 92.5
     - -0.1215
     - 0.02838
     - 0.7898
     - 0.753
   * - fs
     - low
     - 0.855
     - 70
     - 119.1
     - -0.1429
     - 0.01035
     - 0.4624
     - 0.736
   * - fs
     - low
     - 0.945
     - 0
     - 93.53
     - -0.1165
     - 0.0291
     - 0.778
     - 0.753
   * - fs
     - low
     - 0.945
     - 70
     - 120.7
     - -0.1347
     - 0.01613
     - 0.4477
     - 0.741
   * - fs
     - high
     - 0.855
     - 0
     - 75.64
     - -0.122
     - 0.0002093
     - 0.898
     - 0.708
   * - fs
     - high
     - 0.855
     - 70
     - 96.99
     - -0.1433
     - 0.0002224
     - 0.5576
     - 0.693
   * - fs
     - high
     - 0.945
     - 0
     - 76.43
     - -0.1171
     - 0.0002004
     - 0.8796
     - 0.708
   * - fs
     - high
     - 0.945
     - 70
     - 98.47
     - -0.135
     - 0.0001777
     - 0.5296
     - 0.697

The worst point of each row:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - at
     - missed
   * - f3db
     - ≥ 70 and ≤ 140 Hz
     - 75.64
     - fs_rc_high 0.855 V 0 C
     - 0 of 40
   * - gain_2hz
     - ≥ -1 and ≤ 0.5 dB
     - -0.1165
     - fs_rc_low 0.945 V 0 C
     - 0 of 40
   * - stability
     - ≤ 1 dB
     - 0.1137
     - sf_rc_low 0.945 V 0 C
     - 0 of 40
   * - thd
     - ≤ 1 %
     - 0.9142
     - ss_rc_high 0.855 V 0 C
     - 0 of 40

Q is reported without a limit, and spans 0.650 at ff_rc_high 0.855 V 70 C to 0.788 at sf_rc_low 0.945 V 0 C.
