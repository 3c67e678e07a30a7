Crossings
=========

The five sign-off corners pair slow with cold and low supply, fast with hot and high supply, and the two skews with their worst capacitors and temperatures. The crossings below take the other combinations that the specification's ranges allow, and the bench of every binding row runs once at each of them, with the mismatch rows over the same 30 fixed seeds as in sign-off. They are driven by ``crossings/crossings.toml`` through ``make crossings``, which CI does not run. The rows and limits are those of ``signoff/lpf.toml`` and its locked limits. The limits on noise, power and the offset's sigma hold at the typical corner only, so at the crossings those rows are printed as stretch rows and gate nothing.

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

The table comes from ``make crossings`` at revision 647d5bd, which runs ``signoff run crossings/crossings.toml`` (SIGNOFF PASS) and prints the table with ``analysis/crossings.py``. Where the netlist column says "extracted", the OTA is the extracted layout in every position of the testbench, and the bias, precharge and buffer cells are schematics. The ``buffer`` testbench holds only the bias and the buffer. A mismatch row gives the least and greatest of its samples at each crossing. A value outside its limit is marked "(miss)".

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
     - 92.06
     - 112.8
     - 107.5
     - 90.65
     - 100.2
     - 114.3
     - 84.39
     - 107.5
     - 100.7
     - 98.56
     - extracted
   * - gain_2hz
     - ≥ -1 and ≤ 0.5 dB
     - -0.1193
     - -0.1539
     - -0.1545
     - -0.1174
     - -0.1289
     - -0.1723
     - -0.1217
     - -0.1409
     - -0.1246
     - -0.1453
     - extracted
   * - stability
     - ≤ 1 dB
     - 0.02242
     - 0.0007724
     - 0.0003711
     - 0.005697
     - 0.04082
     - 0.0003278
     - 0.001758
     - 5.016e-05
     - 0.07715
     - 0.0005368
     - extracted
   * - thd
     - ≤ 1 %
     - 0.8353
     - 0.4784
     - 0.4517
     - 0.7488
     - 0.8429
     - 0.4546
     - 0.7976
     - 0.501
     - 0.7877
     - 0.4758
     - extracted
   * - noise (stretch)
     - ≤ 150 uVrms
     - 131
     - 126.3
     - 136.8
     - 137.3
     - 121.3
     - 127.9
     - 145.8
     - 132.2
     - 126.7
     - 139.5
     - extracted
   * - model_f3db
     - ≤ 5 %
     - 0.03797
     - 0.3682
     - 0.3383
     - 0.04866
     - 0.08729
     - 0.2527
     - 0.1502
     - 0.3549
     - 0.1472
     - 0.1496
     - model against extracted
   * - q_factor
     - ≥ 0.64 and ≤ 0.78
     - 0.7495
     - 0.7209
     - 0.6639
     - 0.7335
     - 0.7587
     - 0.6638
     - 0.7292
     - 0.7111
     - 0.7761
     - 0.6518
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
     - 0.01287
     - 0.002842
     - 0.01812
     - 0.01288
     - 0.002399
     - 0.08335
     - 0.01793
     - 0.0608
     - 0.003432
     - schematic
   * - unit_current
     - ≥ 0.88 and ≤ 1.16
     - 0.9871
     - 0.9969
     - 1.015
     - 1.009
     - 0.9915
     - 1.008
     - 0.9924
     - 1.003
     - 0.9811
     - 1.02
     - schematic
   * - startup
     - ≤ 20 ms
     - 15.15
     - 10.02
     - 6.809
     - 12.89
     - 14.87
     - 9.84
     - 12.83
     - 9.232
     - 14.2
     - 8.191
     - extracted
   * - startup_offset
     - ≤ 20 ms
     - 15.52
     - 10.3
     - 5.63
     - 13.24
     - 15.25
     - 9.926
     - 13.16
     - 9.08
     - 14.66
     - 7.908
     - extracted
   * - repower
     - ≤ 20 ms
     - 11.19
     - 8.313
     - 7.226
     - 12.24
     - 11.05
     - 8.447
     - 15.71
     - 15.07
     - 12.68
     - 7.321
     - extracted
   * - startup_vcm_late
     - ≤ 20 ms
     - 12.51
     - 8.525
     - 6.832
     - 10.45
     - 12.45
     - 8.459
     - 10.07
     - 6.642
     - 11.54
     - 7.335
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
     - 0.317
     - 0.3681
     - 0.4091 (miss)
     - 0.3352
     - 0.2758
     - 0.3676
     - 0.3059
     - 0.4513 (miss)
     - 0.2818
     - 0.4584 (miss)
     - extracted
   * - offset_sigma (stretch)
     - ≤ 6 mV
     - 4.654
     - 4.844
     - 5.116
     - 4.983
     - 4.598
     - 4.888
     - 4.865
     - 4.936
     - 4.658
     - 5.111
     - extracted
   * - f3db_mismatch
     - ≥ 70 and ≤ 140 Hz
     - 89.16 to 95.44 (30 samples)
     - 109.1 to 116.1 (30 samples)
     - 103.7 to 110.8 (30 samples)
     - 87.8 to 93.81 (30 samples)
     - 96.79 to 103.7 (30 samples)
     - 110 to 118.3 (30 samples)
     - 81.65 to 87.22 (30 samples)
     - 104.3 to 110.5 (30 samples)
     - 97.52 to 104.1 (30 samples)
     - 95.19 to 101.5 (30 samples)
     - extracted
   * - gain_2hz_mismatch
     - ≥ -1 and ≤ 0.5 dB
     - -0.3263 to 0.04149 (30 samples)
     - -0.3117 to -0.01449 (30 samples)
     - -0.2917 to -0.01527 (30 samples)
     - -0.3 to 0.03974 (30 samples)
     - -0.3381 to 0.03668 (30 samples)
     - -0.3356 to -0.02548 (30 samples)
     - -0.2931 to 0.02825 (30 samples)
     - -0.2746 to -0.008682 (30 samples)
     - -0.3315 to 0.03623 (30 samples)
     - -0.2822 to -0.005855 (30 samples)
     - extracted

Every binding row and every project row holds at every crossing, the mismatch samples among them. The only marks are on power, a stretch row here: the filter draws 0.409 to 0.458 µW at three crossings at 70 °C, against the 0.4 µW that the specification sets at the typical corner, because the PTAT reference raises every current by 14 % at 70 °C and the junctions leak. The input noise reaches 145.8 µVrms at fs, 0 °C and 0.855 V. The restart row comes nearest its limit at fs, 0 °C and 0.855 V, where the 2 ms dip to 0.3 V settles in 15.7 ms. The pair keeps the least margin over 4 U_T, 20.6 mV, at fs, 70 °C and 0.855 V.

Grid of corners
---------------

``make grid`` runs ``filter_ac`` and ``thd`` over 5 processes, low and high R and C, both ends of the supply and both ends of the temperature range, 40 points, through ``crossings/grid.toml``. It ran at revision 647d5bd, and no point misses a limit. f3db spans 76.4 Hz (fs, high R and C, 0.855 V, 0 °C) to 129.1 Hz (sf, low R and C, 0.945 V, 70 °C), the passband gain at 2 Hz reaches -0.173 dB at its lowest (sf, high R and C, 0.855 V, 70 °C), and THD reaches 0.899 % (ss, high R and C, 0.855 V, 0 °C).

Generated by make grid from signoff sim at revision 647d5bd (extracted). Each line is one point of 10 process and R and C corners, 2 supplies and 2 temperatures, and a value outside its row's limit is marked (miss).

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
   * - tt
     - low
     - 0.855
     - 0
     - 99.56
     - -0.1232
     - 0.05463
     - 0.7417
   * - tt
     - low
     - 0.855
     - 70
     - 122.8
     - -0.1519
     - 0.0002394
     - 0.4184
   * - tt
     - low
     - 0.945
     - 0
     - 100.6
     - -0.1178
     - 0.05404
     - 0.7345
   * - tt
     - low
     - 0.945
     - 70
     - 124.6
     - -0.1434
     - 0.001382
     - 0.413
   * - tt
     - high
     - 0.855
     - 0
     - 81.33
     - -0.1236
     - 2.369e-05
     - 0.8521
   * - tt
     - high
     - 0.855
     - 70
     - 100
     - -0.1523
     - 0.0003139
     - 0.5015
   * - tt
     - high
     - 0.945
     - 0
     - 82.18
     - -0.1182
     - 2.729e-05
     - 0.8429
   * - tt
     - high
     - 0.945
     - 70
     - 101.4
     - -0.1437
     - 0.000277
     - 0.4907
   * - ss
     - low
     - 0.855
     - 0
     - 100.7
     - -0.1246
     - 0.07715
     - 0.7877
   * - ss
     - low
     - 0.855
     - 70
     - 125
     - -0.1538
     - 0.02362
     - 0.4362
   * - ss
     - low
     - 0.945
     - 0
     - 101.9
     - -0.1191
     - 0.07697
     - 0.7774
   * - ss
     - low
     - 0.945
     - 70
     - 126.7
     - -0.1454
     - 0.02903
     - 0.432
   * - ss
     - high
     - 0.855
     - 0
     - 82.42
     - -0.125
     - 0.0009735
     - 0.8995
   * - ss
     - high
     - 0.855
     - 70
     - 102
     - -0.1541
     - 0.0001265
     - 0.5203
   * - ss
     - high
     - 0.945
     - 0
     - 83.46
     - -0.1195
     - 0.0009204
     - 0.8879
   * - ss
     - high
     - 0.945
     - 70
     - 103.4
     - -0.1457
     - 9.944e-05
     - 0.5133
   * - ff
     - low
     - 0.855
     - 0
     - 99.52
     - -0.1227
     - 0.0405
     - 0.7
   * - ff
     - low
     - 0.855
     - 70
     - 119.7
     - -0.1543
     - 0.0001938
     - 0.41
   * - ff
     - low
     - 0.945
     - 0
     - 100.5
     - -0.1172
     - 0.04042
     - 0.6935
   * - ff
     - low
     - 0.945
     - 70
     - 121.5
     - -0.1449
     - 0.0001626
     - 0.4011
   * - ff
     - high
     - 0.855
     - 0
     - 81.22
     - -0.1232
     - 9.223e-05
     - 0.8092
   * - ff
     - high
     - 0.855
     - 70
     - 97
     - -0.1547
     - 0.0005872
     - 0.4942
   * - ff
     - high
     - 0.945
     - 0
     - 82.03
     - -0.1176
     - 9.185e-05
     - 0.7997
   * - ff
     - high
     - 0.945
     - 70
     - 98.56
     - -0.1453
     - 0.0005368
     - 0.4758
   * - sf
     - low
     - 0.855
     - 0
     - 110.7
     - -0.1288
     - 0.1076
     - 0.7846
   * - sf
     - low
     - 0.855
     - 70
     - 127.2
     - -0.1722
     - 0.0001728
     - 0.4165
   * - sf
     - low
     - 0.945
     - 0
     - 112.7
     - -0.1215
     - 0.1132
     - 0.7504
   * - sf
     - low
     - 0.945
     - 70
     - 129.1
     - -0.1618
     - 0.0001517
     - 0.4117
   * - sf
     - high
     - 0.855
     - 0
     - 90.71
     - -0.1291
     - 0.007171
     - 0.8968
   * - sf
     - high
     - 0.855
     - 70
     - 103.2
     - -0.1725
     - 0.0005166
     - 0.4921
   * - sf
     - high
     - 0.945
     - 0
     - 92.33
     - -0.1218
     - 0.008685
     - 0.8664
   * - sf
     - high
     - 0.945
     - 70
     - 104.8
     - -0.1622
     - 0.0004815
     - 0.4867
   * - fs
     - low
     - 0.855
     - 0
     - 93.45
     - -0.1215
     - 0.02919
     - 0.7414
   * - fs
     - low
     - 0.855
     - 70
     - 119.4
     - -0.1407
     - 0.008287
     - 0.4538
   * - fs
     - low
     - 0.945
     - 0
     - 94.41
     - -0.1166
     - 0.0291
     - 0.731
   * - fs
     - low
     - 0.945
     - 70
     - 121
     - -0.1325
     - 0.01331
     - 0.4393
   * - fs
     - high
     - 0.855
     - 0
     - 76.36
     - -0.122
     - 0.000198
     - 0.8501
   * - fs
     - high
     - 0.855
     - 70
     - 97.13
     - -0.1411
     - 0.0002403
     - 0.5492
   * - fs
     - high
     - 0.945
     - 0
     - 77.1
     - -0.1171
     - 0.0001956
     - 0.8338
   * - fs
     - high
     - 0.945
     - 70
     - 98.58
     - -0.1329
     - 0.0001974
     - 0.5221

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
     - 76.36
     - fs_rc_high 0.855 V 0 C
     - 0 of 40
   * - gain_2hz
     - ≥ -1 and ≤ 0.5 dB
     - -0.1166
     - fs_rc_low 0.945 V 0 C
     - 0 of 40
   * - stability
     - ≤ 1 dB
     - 0.1132
     - sf_rc_low 0.945 V 0 C
     - 0 of 40
   * - thd
     - ≤ 1 %
     - 0.8995
     - ss_rc_high 0.855 V 0 C
     - 0 of 40
