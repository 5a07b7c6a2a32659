======================================
rouse-afe biopotential channel, SKY130
======================================

1. Description
==============

rouse-afe is a single-ended-output biopotential amplifier for ECG and EEG
electrodes. The electrodes couple through 100 pF input capacitors into a
two-stage Miller OTA with a wide PMOS input pair. A 1 pF capacitor and a
pseudo-resistor return from the buffer output to the inverting input, so
the mid-band gain is Cin/Cf = 100 (40 dB) and the high-pass corner is
1/(2 pi R Cf). A matching capacitor and pseudo-resistor tie the other
input to the common-mode reference vcm. A source follower inside the
loop drives the 5 pF ADC sampling load, so the output rests at vcm.

Each pseudo-resistor is two long nfet_01v8 halves in series, each in an
isolated p-well, with no diffusion between its ends. A replica of 176
fingers, each one tenth as long as a half, carries I_rep, about 95 pA
scaled from the bench current. The replica's gate drives the halves, so
each half sits at the replica's VGS above its outer terminal and
threshold voltage cancels between replica and element. The out-side half
has its own replica with source and well on out, and its gate rides one
replica VGS above the output at every frequency of interest. The element
resistance is then 2 UT / I_sat, with I_sat a fixed fraction of I_rep,
and the high-pass corner follows the bench current and the thermal
voltage rather than the threshold voltage.

While the settle input is high, a boost current about 1000 times I_rep
feeds both replicas. The element resistance drops by the same factor,
and vp, vn and out reach their operating points within a fraction of a
second after power-up or an electrode step.

2. Ports
========

The channel's ports are listed in the order of the subcircuit
afe_channel in spice/afe_channel.spice.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
   * - inp, inn
     - input
     - reference and signal electrodes, through 10 kohm each in the
       benches
   * - vcm
     - input
     - common-mode reference, 0.50 V from the bench
   * - iref
     - input
     - bias current, 100 nA into the pin from a source on vdd, which
       needs 0.54 V of headroom at ss and 0 C
   * - settle
     - input
     - logic level, high to settle, low in operation
   * - out
     - output
     - rests at vcm, 500 mVpp swing into 5 pF

3. Electrical characteristics
=============================

The table gives every row of the specification at each sign-off corner.
All figures are schematic figures from the run
``signoff run signoff/channel.toml``, with junction areas on every device
and the estimated wire loads of spice/afe_wires.spice. The core is not
drawn yet, so no figure is extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Mid-band gain at 40 Hz (dB)
     - 39 to 41
     - 40.00
     - 39.94
     - 39.98
     - 40.00
     - 39.90
   * - High-pass corner (Hz)
     - 0.1 to 1
     - 0.326
     - 0.373
     - 0.314
     - 0.457
     - 0.599
   * - Low-pass corner into 5 pF (kHz)
     - at least 1
     - 16.0
     - 14.0
     - 13.6
     - 18.2
     - 18.2
   * - Input-referred noise, 0.5 Hz to 1 kHz (uVrms)
     - at most 5
     - 1.83
     - 1.85
     - 1.87
     - 1.85
     - 1.87
   * - THD, 5 mVpp at 10 Hz (%)
     - at most 1
     - 0.085
     - 0.092
     - 0.105
     - 0.112
     - 0.187
   * - Output shift at 500 mVpp, 10 Hz (mV)
     - no row
     - 5.6
     - 5.7
     - 18.4
     - 6.1
     - 18.1
   * - Supply rejection at 100 Hz, input-referred (dB)
     - at least 50
     - 103.2
     - 95.4
     - 99.5
     - 105.7
     - 106.1
   * - Gain on a 1 mVpp 10 Hz sine (dB)
     - 39 to 41
     - 39.95
     - 39.95
     - 39.94
     - 39.95
     - 39.94
   * - Phase margin of the channel loop (deg)
     - at least 60
     - 90.1
     - 91.3
     - 90.2
     - 89.8
     - 88.4
   * - Cold power-up to out and vp within 5 mV of vcm (s)
     - at most 1
     - 0.22
     - 0.25
     - 0.31
     - 0.14
     - 0.20

The output shift is the mean of out less vcm over the THD record, left
by the out-pocket junction of PR_f that leaks only while out is below
vn. It comes from a separate run of the thd bench at each corner. The
supply power is 11.4 uW at 1.8 V and 27 C (limit 15 uW), with the
bench current excluded, from the power bench at tt. Over 30 fixed-seed
mismatch samples at tt the high-pass corner lies between 0.287 and
0.368 Hz, the gain between 39.91 and 40.00 dB and the output offset
within 0.42 mV.

The low-frequency response of the ac bench flattens near -6 dB below the
corner, because the reference input reaches out with a gain of one half
until its own corner, Cin times the PR_r resistance, at a few millihertz.

4. Operating points
===================

The table is printed by ``make op`` from the op bench, at rest and over
two cycles of a 500 mVpp output at 10 Hz. Each margin is the device's
magnitude of VDS less that of the model's VDSAT, and every one must be at least 150 mV.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
   * - vcm + VSG of the pair (V), at most 1.47
     - 1.244
     - 1.314
   * - OTA output vout at rest (V)
     - 0.940
     - 0.984
   * - Replica VGS (mV)
     - 94
     - 172
   * - Pair margin, M1 / M2 (mV)
     - 347 / 339
     - 410 / 394
   * - Tail margin at rest / over the swing (mV)
     - 513 / 512
     - 267 / 266
   * - Second-stage source M7 margin over the swing (mV)
     - 568
     - 347
   * - Second-stage M6 margin over the swing (mV)
     - 401
     - 467
   * - Buffer sink margin over the swing (mV)
     - 205
     - 209
   * - Wilson outputs ib_ota / ib_buf / ib_pr (mV)
     - 589 / 578 / 655
     - 298 / 286 / 370
   * - Out-side replica source margin over the swing (mV)
     - 898
     - 645
   * - DC current through PR_f (fA)
     - 0.0005
     - 0.00006

The ac bench prints the DC current through PR_f at every corner. It is
largest at ss_hot, 0.077 fA, against an element saturation current of
about 120 fA. Note that the kit's cards have gate tunnelling switched
off, so the 4000 um2 of pair gate on vp and vn leaks nothing in these
runs. That leakage must be bounded from foundry data against the 20 fA
budget for DC current into vp or vn.

5. Noise
========

The noise bench runs .noise from 0.4 Hz to 1.25 kHz and integrates the
output density from 0.5 Hz to 1 kHz. The input-referred figure is that
over the gain at 40 Hz, with both 10 kohm electrodes in the circuit. The
table splits the figure at tt by block, as ngspice's integrated device
totals give it.

.. list-table::
   :header-rows: 1

   * - Source
     - uVrms
   * - Input pair
     - 1.47
   * - NMOS mirror load
     - 0.93
   * - Electrodes, 2 x 10 kohm
     - 0.59
   * - Pseudo-resistors
     - 0.04
   * - Everything else
     - 0.07
   * - Total
     - 1.83

Note that the kit's BSIM4 cards give the pseudo-resistors far less noise
than 4kT/R. The kT/C estimate for the two elements, shaped by the
high-pass corner, is about 0.6 uVrms input-referred. Added in quadrature
it raises the total to about 1.93 uVrms, still under both the limit and
the 3 uVrms stretch target.

.. image:: img/noise.png

6. Start-up and recovery
========================

The startup bench starts with every node and capacitor at 0 V, ramps
vdd, vcm and iref together in 100 us, and holds settle high for 0.5 s.
The figure is the time after which both out and vp stay within 5 mV of
vcm. Out and vp end the 2 s record within 0.09 mV and 1.23 mV of vcm at
every corner.

.. image:: img/startup.png

``make step`` records the recovery from a 50 mV step on the signal
electrode at tt. With settle raised for 0.5 s at the step, out is back
within 5 mV of vcm after 0.12 s. With settle held low, out stays at the
rail, 0.85 V above vcm, and recovers only after 56 s, because vp and vn
then move at about I_sat / Cin.

7. Pseudo-resistor and replica
==============================

The pr_element block bench drives afe_pr alone and measures the transfer
conductance from out to vn, the saturation current with out 250 mV from
vn, and the replica current and drain leakage. The corner column is
1/(2 pi R Cf) with Cf of 1 pF.

.. list-table::
   :header-rows: 1

   * - Corner
     - R (Gohm)
     - 1/(2 pi R Cf) (Hz)
     - I_sat (fA)
     - I_rep (pA)
     - Replica VGS (mV)
     - Replica leakage (% of I_rep)
   * - tt
     - 488
     - 0.326
     - 99
     - 95.1
     - 94
     - 0.04
   * - ss_cold
     - 377
     - 0.422
     - 118
     - 91.1
     - 172
     - 0.001
   * - ss_hot
     - 449
     - 0.354
     - 119 to 137
     - 88.7
     - 28
     - 2.9
   * - ff_cold
     - 395
     - 0.403
     - 115
     - 102.5
     - 139
     - 0.001
   * - ff_hot
     - 298
     - 0.534
     - 182 to 202
     - 99.3
     - 14
     - 1.6

I_rep moves by less than 8 % over the corners. The spread of R comes
from the length dependence of the nfet_01v8 threshold between a 2 um
replica finger and a 20 um half, which the kit's cards give a
temperature coefficient of its own.

8. Blocks
=========

The block benches run each leaf alone into its next stage. The figures
below are from ``make blocks``, schematic, at the worst corner of each.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Worst
     - Corner
   * - afe_ota
     - DC gain
     - 86.2 dB
     - ss_hot
   * - afe_ota
     - Gain-bandwidth
     - 1.48 MHz
     - ss_hot
   * - afe_ota
     - Supply current
     - 4.75 uA
     - ff_hot
   * - afe_ota
     - Input noise, 0.5 Hz to 1 kHz
     - 1.69 uVrms
     - ss_cold
   * - afe_bias
     - Output error, any output
     - 0.03 %
     - ff_hot
   * - afe_bias
     - Output margin at vdd - 0.85 V
     - 254 mV
     - ss_cold
   * - afe_buf
     - Bandwidth into 5 pF
     - 661 kHz
     - ss_hot
   * - afe_buf
     - Sink margin at out = 0.25 V
     - 199 mV
     - ff_hot
   * - afe_buf
     - Supply current
     - 1.53 uA
     - ff_hot

The OTA is not stable at unity gain through the follower on its own
(21 to 29 deg at vout). It is meant to run only in the channel loop,
whose feedback factor is about 1/105 and whose margin is above 88 deg.

9. Curves
=========

The curves are drawn by ``make plots`` (``python3 -m rouse_afe.plots``)
from the folders of the run ``signoff run signoff/channel.toml``, and
are committed as generated files.

.. image:: img/gain.png

10. Corners and crossings
=========================

Every row above is run by CI at the five corners of the specification.
``make crossings`` runs the ac, thd, startup and pr_element benches once
more at ff with 1.62 V and 70 C, at ss with 1.98 V and 0 C, and at two
corners whose passives are skewed against the transistors. Its results
are recorded in doc/crossings.rst.

11. Not built yet
=================

The following parts of the specification are not built yet and stand in
signoff/pending: the drawn and extracted core, the Verilog-A model with
its agreement row and the 10 s ECG record, and the planned faults.
