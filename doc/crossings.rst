==========================
rouse-afe corner crossings
==========================

1. Runs
=======

The crossings are the combinations of the specification's ranges that
the five sign-off corners leave out. ``make crossings`` runs the
shortest bench of every block (ota_open, bias_out, buf_load, pr_element
and replica_loop) and the channel's ac, thd, startup and sampling
benches once at each of them. The channel benches simulate the extracted
core with afe_bias and afe_buf as schematics, and the block benches hold
their block alone as a schematic. The supply crossings move vdd on a
sign-off corner with ``--at``. The skewed passives are two extra
corners, in studies/crossing_corners.toml, whose resistors and
capacitors lie at the other end from the transistors. The table gives
the four crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - Passives
   * - ff_hot at 1.62 V
     - ff
     - 1.62
     - 70
     - low
   * - ss_cold at 1.98 V
     - ss
     - 1.98
     - 0
     - high
   * - ss_cold_passives_low
     - ss
     - 1.62
     - 0
     - low
   * - ff_hot_passives_high
     - ff
     - 1.98
     - 70
     - high

2. Results
==========

Every crossing meets every row that its benches measure, and every
headroom of the budget keeps at least 150 mV. The table gives the
figures of one run of ``make crossings`` on the final design, with the
design of 94 replica units a side, the 100-finger boost and its slow
release. The OTA's block bench loads it with afe_buf fed from afe_bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot at 1.62 V
     - ss_cold at 1.98 V
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - Gain at 40 Hz (dB), extracted core
     - 39.88
     - 39.97
     - 39.90
     - 39.91
   * - High-pass corner (Hz), extracted core
     - 0.264
     - 0.458
     - 0.568
     - 0.212
   * - Low-pass corner (kHz), extracted core
     - 26.9
     - 14.1
     - 22.7
     - 15.3
   * - THD, 5 mVpp at 10 Hz (%), extracted core
     - 0.089
     - 0.113
     - 0.139
     - 0.071
   * - Output shift at 500 mVpp (mV), extracted core
     - 28.0
     - 8.4
     - 8.4
     - 27.2
   * - Drift of the output's mean, last cycle (mV), extracted core
     - 0.062
     - 0.018
     - 0.006
     - 0.087
   * - Power-up, out and vp within 5 mV of vcm before settle falls (s),
       extracted core
     - 0.097
     - 0.108
     - 0.087
     - 0.121
   * - Release kick, first millisecond (mV), extracted core
     - 2.93
     - 2.07
     - 1.82
     - 4.13
   * - Largest move of out from 1 ms after the release (mV), extracted
       core
     - 0.114
     - 0.122
     - 0.150
     - 0.112
   * - out and vp from vcm at the end of the record (mV), extracted
       core
     - 0.052, 0.21
     - 0.061, 0.38
     - 0.074, 0.16
     - 0.052, 0.51
   * - Acquisition of the 5 pF sampling capacitor to 0.2 mV (us), and
       dip of out (mV), extracted core
     - 35.4, 308
     - 27.1, 318
     - 21.8, 297
     - 25.9, 327
   * - OTA DC gain (dB) and gain-bandwidth (MHz)
     - 92.9, 1.98
     - 95.7, 1.55
     - 94.4, 1.94
     - 94.1, 1.57
   * - OTA phase margin at the channel's feedback factor (deg)
     - 71.6
     - 79.9
     - 75.1
     - 78.5
   * - OTA tail VSD (mV)
     - 460
     - 648
     - 289
     - 819
   * - Least OTA margin at rest, M1 to M7 (mV)
     - 269
     - 413
     - 250
     - 266
   * - Bias output margin, worst output (mV)
     - 350
     - 614
     - 254
     - 710
   * - Buffer sink margin at out = 0.25 V (mV)
     - 204
     - 213
     - 213
     - 204
   * - Element R (Gohm)
     - 644
     - 296
     - 299
     - 638
   * - Replica VDS, settle low / high (mV)
     - 258 / 297
     - 633 / 416
     - 634 / 415
     - 256 / 298
   * - Replica leakage and boost leakage (% of I_rep)
     - 5.73, 2.13
     - 0.0013, 0.0005
     - 0.0014, 0.0005
     - 5.70, 2.12
   * - Net leakage on each replica drain (% of I_rep)
     - -3.57
     - -0.0008
     - -0.0009
     - -3.55
   * - Boost ratio, and its drain's headroom (mV)
     - 1211, 573
     - 704, 814
     - 699, 455
     - 1217, 932
   * - Drain and gate line margin to either rail (mV)
     - 231
     - 431
     - 234
     - 232
   * - Gate lines at the falling settle edge: undershoot (% of step),
       reversal (% of step), settling (ms)
     - 4.2e-7, 0.14, 1.97
     - 1.8e-6, 0.18, 1.60
     - 2.0e-6, 0.18, 1.50
     - 2.3e-7, 0.68, 2.09

The pr_element figures at the two skewed-passive crossings equal those
of ss_cold and ff_hot, because afe_pr holds no resistor or capacitor
that the bench's figures depend on at DC. The release figures are the
worst of the four gate lines of replica_loop, including the copy with
1 pF more on gv. The power-up bench counts out and vp up to the release
at 0.25 s, and at every crossing out stays within 0.16 mV of its value
before the release from 1 ms after it on.

No block stopped working at a crossing, so no crossing was added as a
row.

3. High-pass corner in the window
=================================

The corner budget asks for the high-pass corner to stay inside the 0.2
to 0.6 Hz window with 10 % of margin at each end. The table gives the
extracted corner at every sign-off corner, from the run ``signoff run
signoff/channel.toml`` on the final design, and at every crossing, from
the run of section 2. The margin at the low end is the corner's distance
above 0.2 Hz and the margin at the high end its distance below 0.6 Hz,
each as a share of that end.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - High-pass corner (Hz)
     - Margin above 0.2 Hz (%)
     - Margin below 0.6 Hz (%)
   * - tt
     - 0.354
     - 77
     - 41
   * - ss_cold
     - 0.454
     - 127
     - 24
   * - ss_hot
     - 0.297
     - 49
     - 50
   * - ff_cold
     - 0.391
     - 96
     - 35
   * - ff_hot
     - 0.266
     - 33
     - 56
   * - ff_hot at 1.62 V
     - 0.264
     - 32
     - 56
   * - ss_cold at 1.98 V
     - 0.458
     - 129
     - 24
   * - ss_cold_passives_low
     - 0.568
     - 184
     - 5.3
   * - ff_hot_passives_high
     - 0.212
     - 5.8
     - 65

The corners alone keep at least 24 % at either end. With the crossings
the corner spans 0.212 to 0.568 Hz, a ratio of 2.69 to 1, and keeps
5.8 % at the low end (ff_hot_passives_high) and 5.3 % at the high end
(ss_cold_passives_low). The 10 % of the budget is therefore not met at
the skewed-passive crossings, which move Cf against the process and
temperature spread. This is a figure of ``make crossings`` and not a
row.

4. Margin run beyond the range
==============================

``make crossings`` ends with ``make margin``, which runs pr_element at
ff, 1.98 V and 85 C, outside the specification's temperature range,
beside the same bench at 70 C. The table gives both runs (schematic
afe_pr).

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.98 V, 70 C
     - ff, 1.98 V, 85 C
   * - Element R (Gohm)
     - 638
     - 751
   * - 1/(2 pi R Cf) (Hz)
     - 0.249
     - 0.212
   * - Replica VDS, settle low / high (mV)
     - 256 / 298
     - 188 / 281
   * - Replica leakage (% of I_rep)
     - 5.70
     - 22.6
   * - Boost leakage (% of I_rep)
     - 2.12
     - 8.72
   * - Net leakage on each replica drain (% of I_rep)
     - -3.55
     - -13.8
   * - Boost ratio
     - 1217
     - 1287

From 70 to 85 C at ff the corner falls 1.0 %/C, while the net leakage
on each replica drain, which takes current from the replica, grows from
3.6 to 13.8 % of I_rep. The replica stays saturated at 85 C, with a VDS
of 188 mV against the 120 mV that its row asks at 70 C. The boost
leakage, 8.7 % of I_rep at 85 C, is above the 7 % that its row allows
inside the range.
