Crossings
=========

The three sign-off corners pair slow with cold and low supply, and fast with hot and high supply. The crossings below take the other combinations that the specification's ranges allow, and each block's shortest testbench runs once at each of them. They are driven by ``crossings/crossings.toml`` through ``make crossings``, which CI does not run. The rows and limits are those of ``signoff/lpf.toml`` and its locked limits.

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

The table comes from ``make crossings`` at revision 2c3d47f, which runs ``signoff run crossings/crossings.toml`` and prints the table with ``analysis/crossings.py``. Where the netlist column says "extracted", the OTA is the extracted layout in every position of the testbench, and the bias, precharge and buffer cells are schematics. The ``buffer`` testbench holds only the bias and the buffer. A value outside its limit is marked "(miss)".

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
     - 101.6
     - 119.8
     - 109.5
     - 97.68
     - 121.3
     - 130.4
     - 75.19
     - 95.57
     - 111.1
     - 99.89
     - extracted
   * - gain_2hz
     - ≥ -1 and ≤ 0.5 dB
     - -0.1193
     - -0.1513
     - -0.2027
     - -0.117
     - -0.1288
     - -0.1735
     - -0.1228
     - -0.6527
     - -0.1246
     - -0.148
     - extracted
   * - stability
     - ≤ 1 dB
     - 0.04279
     - 0.0001222
     - 0.0004647
     - 0.0499
     - 0.1566
     - 0.0002727
     - 0.0001927
     - 0.0003794
     - 0.1088
     - 0.0006398
     - extracted
   * - q_factor
     - ≥ 0.64 and ≤ 0.78
     - 0.7589
     - 0.6952
     - 0.6457
     - 0.7606
     - 0.7971 (miss)
     - 0.6572
     - 0.7091
     - 0.6735
     - 0.7855 (miss)
     - 0.6348 (miss)
     - extracted
   * - isccm_gain
     - ≥ 0.1 dB
     - 14.8
     - 7.562
     - 9.669
     - 13.07
     - 12.41
     - 9.883
     - 14.55
     - 7.416
     - 14.41
     - 9.844
     - extracted
   * - fbb_gain
     - ≥ 0.1 dB
     - 10.24
     - 0.8559
     - 0.3489
     - 7.604
     - 6.926
     - 0.31
     - 10.48
     - 1.04
     - 9.901
     - 0.3969
     - extracted
   * - buffer_swing
     - ≤ 1 %
     - 0.041
     - 0.007971
     - 0.002503
     - 0.01219
     - 0.008258
     - 0.003127
     - 0.05541
     - 0.01202
     - 0.0407
     - 0.002029
     - schematic
   * - unit_current
     - ≥ 0.88 and ≤ 1.16
     - 0.9377
     - 0.9732
     - 1.064
     - 1.037
     - 1.027
     - 1.057
     - 0.9367
     - 0.9791
     - 0.932
     - 1.069
     - schematic
   * - startup
     - ≤ 20 ms
     - 6.629
     - 5.493
     - 8.358
     - 5.976
     - 7.324
     - 7.758
     - 13.89
     - 9.866
     - 13.88
     - 8.234
     - extracted
   * - startup_offset
     - ≤ 20 ms
     - 17.3
     - 11.23
     - 8.727
     - 13.57
     - 15.56
     - 10.63
     - 15.03
     - 9.628
     - 16.22
     - 9.176
     - extracted
   * - repower
     - ≤ 20 ms
     - 12.45
     - 8.385
     - 6.585
     - 9.434
     - 11.48
     - 8.273
     - 19.13
     - 15.24
     - 11.32
     - 7.097
     - extracted

Misses
------

Only ``q_factor`` misses, at three crossings: 0.797 at sf, 0 °C and 0.855 V, 0.786 at ss with low resistors and capacitors, and 0.635 at ff, 70 °C, 0.945 V with high resistors and capacitors. The Q of the pair rises with the phase lag of the one-unit G3 at f0, and that lag grows when the MIM capacitors are low (f0 moves up while G3's fold pole does not) and falls at 70 °C, where junction leakage speeds the fold. The spread over the crossings, 0.635 to 0.797, is wider than the 0.64 to 0.78 window, so no choice of G4 units brings every crossing inside. The case stands in ``signoff/pending`` with these figures.

At fs, 70 °C and 0.855 V the first run of ``ota_dc`` printed no gain, because its open-loop operating point drifted more than 50 mV. The testbench was mended with two Newton steps on the frozen input, and the run above includes that change. The same crossing reads the lowest passband gain, -0.65 dB, against the -1 dB limit.

The ``repower`` row comes nearest its limit at fs, 0 °C and 0.855 V, where the output takes 19.1 ms to settle after the 2 ms dip to 0.3 V, against 20 ms. Every other window at that crossing settles within 10.1 ms.
