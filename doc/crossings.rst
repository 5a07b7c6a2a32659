==========================
rouse-afe corner crossings
==========================

1. Runs
=======

The crossings are the combinations of the specification's ranges that
the five sign-off corners leave out. ``make crossings`` runs the ac, thd,
startup and pr_element benches once at each of them, on the schematic
netlists. The supply crossings move vdd on a sign-off corner with
``--at``. The skewed passives are two extra corners, in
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

Every crossing meets every row that its benches measure. The table gives
the figures of the one run of ``make crossings`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot at 1.62 V
     - ss_cold at 1.98 V
     - ss_cold_passives_low
     - ff_hot_passives_high
   * - Gain at 40 Hz (dB)
     - 39.89
     - 39.94
     - 39.93
     - 39.91
   * - High-pass corner (Hz)
     - 0.598
     - 0.376
     - 0.474
     - 0.471
   * - Low-pass corner (kHz)
     - 17.9
     - 14.3
     - 18.2
     - 14.0
   * - THD, 5 mVpp at 10 Hz (%)
     - 0.186
     - 0.093
     - 0.117
     - 0.148
   * - Output shift at 500 mVpp (mV)
     - 18.1
     - 5.8
     - 6.7
     - 16.8
   * - Cold power-up to out and vp within 5 mV (s)
     - 0.21
     - 0.24
     - 0.19
     - 0.26
   * - Element R (Gohm)
     - 298
     - 375
     - 377
     - 298
   * - Replica leakage (% of I_rep)
     - 1.6
     - 0.001
     - 0.001
     - 1.6

The output shift at 500 mVpp and 70 C stays below 20 mV, against the
0.12 V that the headroom rows allow. No block stopped working at a
crossing, so no crossing was added as a row.
