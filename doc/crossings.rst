==========================
rouse-afe corner crossings
==========================

1. Runs
=======

The crossings are the combinations of the specification's ranges that
the five sign-off corners leave out. ``make crossings`` runs the
shortest bench of every block (ota_open, bias_out, buf_load, pr_element
and replica_loop) and the channel's ac, thd and startup benches once at
each of them. The channel benches simulate the extracted core with
afe_bias and afe_buf as schematics, and the block benches hold their
block alone as a schematic. The supply crossings move vdd on a sign-off
corner with ``--at``. The skewed passives are two extra corners, in
studies/crossing_corners.toml, whose resistors and capacitors lie at the
other end from the transistors.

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
figures of one run of ``make crossings`` on the final design, in which
the schematic of afe_pr gives every repeated finger as the drawn unit.
The OTA's block bench loads it with afe_buf fed from afe_bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot at 1.62 V
     - ss_cold at 1.98 V
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - Gain at 40 Hz (dB), extracted core
     - 39.89
     - 39.92
     - 39.97
     - 39.91
   * - High-pass corner (Hz), extracted core
     - 0.267
     - 0.445
     - 0.561
     - 0.214
   * - Low-pass corner (kHz), extracted core
     - 16.7
     - 13.4
     - 16.8
     - 13.1
   * - THD, 5 mVpp at 10 Hz (%), extracted core
     - 0.091
     - 0.114
     - 0.140
     - 0.074
   * - Output shift at 500 mVpp (mV), extracted core
     - 28.9
     - 9.2
     - 9.0
     - 29.3
   * - Drift of the output's mean, last cycle (mV), extracted core
     - 0.043
     - 0.010
     - 0.003
     - 0.082
   * - Power-up, out and vp within 5 mV at the end (mV), extracted core
     - 0.027, 0.045
     - 0.048, 0.037
     - 0.050, 0.046
     - 0.032, 0.068
   * - OTA DC gain (dB) and gain-bandwidth (MHz)
     - 87.1, 1.88
     - 90.9, 1.57
     - 89.5, 1.94
     - 88.4, 1.52
   * - OTA tail VSD (mV)
     - 477
     - 665
     - 306
     - 836
   * - Bias output margin, worst output (mV)
     - 350
     - 614
     - 254
     - 710
   * - Buffer sink margin at out = 0.25 V (mV)
     - 199
     - 209
     - 209
     - 199
   * - Element R (Gohm)
     - 637
     - 303
     - 305
     - 631
   * - Replica VDS, settle low / high (mV)
     - 255 / 285
     - 632 / 428
     - 633 / 427
     - 254 / 286
   * - Replica leakage (% of I_rep)
     - 6.31
     - 0.001
     - 0.001
     - 6.27
   * - Boost ratio, and its drain's headroom (mV)
     - 1030, 585
     - 997, 802
     - 990, 443
     - 1036, 944
   * - Gate line dip at the falling settle edge (% of step), and its
       settling (ms)
     - 77, 1.8
     - 214, 3.5
     - 216, 3.2
     - 75, 1.9

The power-up bench prints 0.50 s at every crossing for the same reason as
at the corners: the falling settle edge kicks out by a few millivolts for
a moment after out and vp have settled.

The high-pass corner spans 0.214 to 0.561 Hz over the corners and
crossings. It stays inside the 0.2 to 0.6 Hz window with about 7 % of
margin at each end, not the 10 % that the corner budget asks for, because
the skewed-passive crossings move Cf by about 12 % on top of the process
and temperature spread. No block stopped working at a crossing, so no
crossing was added as a row.

3. Margin run beyond the range
==============================

``make crossings`` ends with ``make margin``, which runs pr_element at
ff, 1.98 V and 85 C, outside the specification's temperature range,
beside the same bench at 70 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 1.98 V, 70 C
     - ff, 1.98 V, 85 C
   * - Element R (Gohm)
     - 631
     - 579
   * - 1/(2 pi R Cf) (Hz)
     - 0.252
     - 0.275
   * - Replica VDS (mV)
     - 254
     - 197
   * - Replica leakage (% of I_rep)
     - 6.3
     - 26.9

From 70 to 85 C at ff the corner rises 0.61 %/C (schematic afe_pr). The
diode-connected replica of the first build rose 3.3 %/C there, because
its VDS had fallen to a few UT. The replica stays saturated at 85 C, and
the corner's rise there comes from the replica's drain leakage, which
grows about 4 times from 70 to 85 C.
