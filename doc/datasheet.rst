======================================
rouse-afe biopotential channel, SKY130
======================================

1. Description
==============

rouse-afe is a single-ended-output biopotential amplifier for ECG and EEG
electrodes. The electrodes couple through 100 pF input capacitors into a
two-stage Miller OTA whose PMOS input pair is 4000 um wide and 2 um long
a device. A 1 pF capacitor and a pseudo-resistor return from the buffer
output to the inverting input, so the mid-band gain is Cin/Cf = 100
(40 dB) and the high-pass corner is 1/(2 pi R Cf). A matching capacitor
and pseudo-resistor tie the other input to the common-mode reference
vcm. A source follower inside the loop drives the 5 pF ADC sampling load,
so the output rests at vcm.

Each pseudo-resistor is two long nfet_01v8 halves (W 0.5 um, L 20 um) in
series, each in an isolated p-well, with no diffusion between its ends.
A replica of 94 units, each two L 3 um fingers on one drain, carries
I_rep, 93 to 96 pA over the corners, scaled from the bench current. The
replica's drain drives the gate of an nfet source follower whose source
is the gate line of the replica and of the halves, so each half sits one
replica VGS above its outer terminal and threshold voltage cancels
between replica and element. The replica's VDS is its VGS plus the
follower's, at least 256 mV at every corner, so the replica stays
saturated and its current does not depend on exp(-VDS/UT). A 1 pF
capacitor bridges each follower from the replica drain to its gate line.
The out-side half has its own replica and follower with source and well
on out. The element resistance is then 2 UT / I_sat, with I_sat a fixed
fraction of I_rep, and the high-pass corner follows the bench current
and the thermal voltage rather than the threshold voltage.

While the settle input is high, a boost source of 100 pfet fingers of
0.84 by 1 um on shared diffusion feeds each replica with 699 to 1217
times I_rep over the corners. The boost is switched at its gate, with
nothing in series with its drain, and a transmission gate shorts each
follower, so the boosted replica runs diode-connected. The element
conductance rises by about the same factor, and vp, vn and out reach
their operating points within 0.12 s of power-up with the electrodes at
0 V. When settle falls, one unit of the reference mirror pulls the boost
gate up into a 0.5 pF MOS capacitor, so the boost fades over about 2 ms
and the gate lines fall to their final values without undershoot
(section 8).

A Verilog-A model of the channel, model/afe_channel.va, takes its
parameters at each corner from runs of the blocks alone and agrees with
the extracted channel's high-pass corner within 1.04 % (section 10). It
runs the 10 s synthetic ECG record of section 11.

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
     - reference and signal electrodes, through 10 kohm each and held
       at 0 V DC in the benches
   * - vcm
     - input
     - common-mode reference, 0.50 V from the bench
   * - iref
     - input
     - bias current, 100 nA into the pin, which sits at 1.075 V at
       ss_cold and 1.62 V, so it needs 0.54 V of headroom
   * - settle
     - input
     - logic level, high to settle, low in operation
   * - out
     - output
     - rests at vcm, 500 mVpp swing into 5 pF

The drawn core afe_core has the ports vdd, vss, inp, inn, vcm, settle,
vout, out, ib_ota and ib_pr, labelled on metal in its top cell in that
order. afe_bias feeds the core and the buffer through three internal
lines. The bias lines carry currents, except bias_buf, which carries the
voltage of the Wilson mirror's diode line to the gate of the buffer's
sink M4. M4 (W 4 um, L 8 um, mult 100) is the diode line's unit at the
same current density. The table gives the lines with their figures from
the bias_out block bench of ``make blocks`` (schematic, five corners).

.. list-table::
   :header-rows: 1

   * - Line
     - Kind
     - Consumer
     - Value
   * - ib_ota
     - current, 12 units
     - OTA reference M8
     - 0.1200 uA, within 0.02 %
   * - ib_pr
     - current
     - afe_pr reference MREF
     - 20.00 nA, within 0.03 %
   * - bias_buf
     - voltage
     - buffer sink M4
     - 370 to 476 mV, sink current 1.003 to 1.013 uA

3. Electrical characteristics
=============================

The table gives every row of the specification and every project row at
each sign-off corner. All figures come from the run ``signoff run
signoff/channel.toml`` on the final design, which ended SIGNOFF PASS. In
that run the drawn core is extracted from its layout with its
capacitance, and afe_bias and afe_buf are schematics with junction areas
on every device and the estimated wire loads of spice/afe_wires.spice.
The replica and boost rows come from the pr_element and replica_loop
block benches of the same run, which hold afe_pr alone as a schematic.
The Source column says which view each figure comes from.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source
   * - Mid-band gain at 40 Hz (dB)
     - 39 to 41
     - 39.96
     - 39.96
     - 39.96
     - 39.98
     - 39.89
     - extracted core
   * - High-pass corner (Hz)
     - 0.1 to 1, stretch 0.2 to 0.6
     - 0.354
     - 0.454
     - 0.297
     - 0.391
     - 0.266
     - extracted core
   * - Low-pass corner into 5 pF (kHz)
     - at least 1
     - 18.2
     - 13.7
     - 15.1
     - 22.6
     - 27.7
     - extracted core
   * - Input-referred noise, 0.5 Hz to 1 kHz (uVrms)
     - at most 5, stretch 3
     - 1.59
     - 1.55
     - 1.63
     - 1.60
     - 1.68
     - extracted core
   * - Supply power at 1.8 V and 27 C (uW)
     - at most 15, project budget 9
     - 8.30
     - n/a
     - n/a
     - n/a
     - n/a
     - extracted core
   * - THD, 5 mVpp at 10 Hz (%)
     - at most 1
     - 0.093
     - 0.111
     - 0.095
     - 0.098
     - 0.090
     - extracted core
   * - Supply rejection at 100 Hz, input-referred (dB)
     - at least 50
     - 93.2
     - 88.3
     - 91.0
     - 93.9
     - 93.5
     - extracted core
   * - Gain on a 1 mVpp 10 Hz sine (dB)
     - 39 to 41
     - 39.93
     - 39.93
     - 39.93
     - 39.93
     - 39.93
     - extracted core
   * - Phase margin of the channel loop (deg)
     - at least 60
     - 81.5
     - 83.7
     - 81.1
     - 81.5
     - 77.2
     - extracted core
   * - Output shift at 500 mVpp, 10 Hz (mV)
     - within 120
     - 8.3
     - 8.4
     - 24.8
     - 8.2
     - 28.8
     - extracted core
   * - Drift of the output's mean, last cycle (mV)
     - within 0.1
     - 0.012
     - 0.018
     - 0.027
     - 0.007
     - 0.067
     - extracted core
   * - Noise efficiency factor, electrodes excluded
     - at most 4.5
     - 3.87
     - 4.14
     - 3.46
     - 4.32
     - 3.61
     - extracted core
   * - Cold power-up, electrodes at 0 V, out and vp within 5 mV of
       vcm before settle falls (s)
     - at most 1
     - 0.101
     - 0.109
     - 0.117
     - 0.087
     - 0.096
     - extracted core
   * - Largest move of out from 1 ms after settle falls (mV)
     - within 1
     - 0.143
     - 0.106
     - 0.104
     - 0.142
     - 0.152
     - extracted core
   * - Output error from vcm at the end of the power-up record (mV)
     - at most 5
     - 0.054
     - 0.056
     - 0.020
     - 0.019
     - 0.042
     - extracted core
   * - vp error from vcm at the end of the power-up record (mV)
     - at most 5
     - 0.27
     - 0.40
     - 0.44
     - 0.16
     - 0.20
     - extracted core
   * - Acquisition of the reset 5 pF sampling capacitor to 0.2 mV (us)
     - at most 50
     - 23.3
     - 27.5
     - 26.7
     - 21.1
     - 35.4
     - extracted core
   * - Replica VDS, settle low (mV)
     - at least 120
     - 480
     - 634
     - 351
     - 542
     - 256
     - schematic afe_pr
   * - Replica VDS, settle high, out at 0.75 V (mV)
     - at least 120
     - 366
     - 415
     - 342
     - 375
     - 298
     - schematic afe_pr
   * - Replica drain leakage (% of I_rep)
     - at most 7
     - 0.051
     - 0.0014
     - 5.74
     - 0.0013
     - 5.70
     - schematic afe_pr
   * - Boost leakage into each replica drain, settle low (% of I_rep)
     - at most 7
     - 0.018
     - 0.0005
     - 2.10
     - 0.0005
     - 2.12
     - schematic afe_pr
   * - Steering-switch leakage into ib_pr, settle low (% of ib_pr)
     - at most 1
     - 1.6e-6
     - 4.6e-8
     - 1.4e-4
     - 4.7e-8
     - 1.4e-4
     - schematic afe_pr
   * - Boost ratio, replica current settle high over settle low
     - 500 to 2000
     - 925
     - 699
     - 1115
     - 846
     - 1217
     - schematic afe_pr
   * - Boost drain to vdd, settle high, out at 0.75 V (mV)
     - at least 150
     - 684
     - 455
     - 528
     - 855
     - 932
     - schematic afe_pr
   * - Gate lines below their final value after settle falls (% of
       the step)
     - at most 10
     - 1.2e-6
     - 2.6e-6
     - 6.3e-7
     - 0.0025
     - 2.9e-7
     - schematic afe_pr
   * - Model against channel, high-pass corner error (%)
     - at most 20
     - 0.29
     - 0.35
     - 0.23
     - 0.11
     - 1.04
     - model and extracted core
   * - High-pass corner of the model (Hz), project row
     - 0.1 to 1
     - 0.355
     - 0.455
     - 0.298
     - 0.392
     - 0.269
     - model
   * - Mid-band gain of the model at 40 Hz (dB)
     - no row
     - 39.98
     - 39.98
     - 39.97
     - 39.98
     - 39.98
     - model
   * - Low-pass corner of the model into 5 pF (kHz)
     - no row
     - 13.9
     - 12.1
     - 12.2
     - 15.5
     - 15.7
     - model
   * - Input-referred noise of the model, 0.5 Hz to 1 kHz (uVrms)
     - no row
     - 1.62
     - 1.59
     - 1.71
     - 1.64
     - 1.79
     - model

The specification states the supply power at 1.8 V and 27 C only, so
the power bench runs at tt alone. The channel then draws 4.61 uA with
the bench current fed from a source of its own. Of that, 2.97 uA runs in
the input pair, 0.48 uA in the second stage, 0.12 uA in the OTA's
reference and 1.01 uA in the buffer's sink (ota_open and buf_load of
``make blocks``, tt, schematic), and the remaining 0.03 uA in afe_pr.
Over 30 fixed-seed mismatch samples at tt the high-pass corner lies
between 0.318 and 0.396 Hz. The stretch rows are met at every corner.

The output shift is the mean of out less vcm over the THD record, left
by the out-pocket junction of PR_f that leaks only while out is below
vn. The THD record warms up for 100 cycles and fits a ramp with the
offset, and the drift row shows that the shift has settled. The noise
efficiency factor uses the amplifier's own noise, with the electrodes'
contribution taken out, and the whole supply current from the same
run's operating point (section 5). The leakage rows give the larger of
the two replica drains, and the boost ratio the smaller of the two
sides. The model rows come from the model bench of the same run
(section 10), whose error row compares the model's corner with the
extracted channel's ac run at each corner.

The curves give the gain and phase of the ac bench at the five corners
and the spectrum of the THD record at tt, both from the run above
(extracted core).

.. image:: img/gain.png

.. image:: img/thd.png

4. Operating points
===================

The table is printed by ``make op`` from the op bench, at rest and over
two cycles of a 500 mVpp output at 10 Hz, in which out spans 0.249 to
0.748 V. The op bench probes devices by their schematic names, so it
runs on the schematic of the whole channel, at tt, ss_cold, ss_hot and
ff_hot. Each margin is the device's magnitude of VDS less that of the
model's VDSAT, and every one must be at least 150 mV.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - vcm + VSG of the pair (V), at most 1.47
     - 1.261
     - 1.331
     - 1.182
     - 1.161
   * - OTA output vout at rest (V)
     - 0.939
     - 0.984
     - 0.910
     - 0.877
   * - Replica VGS (mV)
     - 99
     - 181
     - 28
     - -19
   * - Pair margin, M1 / M2 (mV)
     - 364 / 367
     - 427 / 414
     - 260 / 258
     - 266 / 289
   * - Mirror load margin, M3A / M4A (mV)
     - 560 / 557
     - 595 / 608
     - 543 / 545
     - 514 / 491
   * - OTA reference M8 margin (mV)
     - 691
     - 766
     - 608
     - 583
   * - Tail M5 margin over the swing (mV)
     - 495
     - 249
     - 388
     - 769
   * - Second-stage source M7 margin over the swing (mV)
     - 569
     - 348
     - 411
     - 803
   * - Second-stage M6 margin over the swing (mV)
     - 410
     - 470
     - 341
     - 322
   * - Buffer follower margin at rest (mV)
     - 1258
     - 1082
     - 1072
     - 1432
   * - Buffer sink M4 margin at rest / over the swing (mV)
     - 460 / 209
     - 463 / 212
     - 454 / 205
     - 454 / 205
   * - Wilson outputs ib_ota (M3) / ib_pr (M7) margin (mV)
     - 591 / 655
     - 299 / 367
     - 512 / 573
     - 929 / 988
   * - afe_pr reference MREF margin (mV)
     - 630
     - 701
     - 549
     - 525
   * - Replica current sources, vcm side / out side, at rest (mV)
     - 759 / 759
     - 430 / 430
     - 701 / 701
     - 1156 / 1156
   * - Out-side replica source margin over the swing (mV)
     - 510
     - 181
     - 451
     - 905
   * - DC current through PR_f (fA)
     - 0.0002
     - 0.0001
     - 0.010
     - 0.103

The least margin is 181 mV, on the out-side replica source at ss_cold
over the swing. The DC current through PR_f is largest at ff_hot,
0.10 fA, against an element saturation current of 85 to 103 fA there
(section 8).

Note that the kit's cards have gate tunnelling switched off, so the
8000 um2 of gate that each pair device puts on vp or vn leaks nothing in
these runs. That leakage must be bounded from foundry data against the
20 fA budget for DC current into vp or vn.

5. Noise
========

The noise bench runs .noise from 0.4 Hz to 1.25 kHz and integrates the
output density from 0.5 Hz to 1 kHz. The input-referred figure is that
over the gain at 40 Hz, with both 10 kohm electrodes in the circuit. The
bench also prints the amplifier's own noise, with the electrodes'
contribution taken out, and the supply current at the same operating
point with iref on a source of its own, and from these the noise
efficiency factor (NEF). The table gives the noise bench of the run of
section 3 (extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Input-referred noise (uVrms)
     - 1.59
     - 1.55
     - 1.63
     - 1.60
     - 1.68
   * - Amplifier alone, electrodes taken out (uVrms)
     - 1.48
     - 1.45
     - 1.51
     - 1.50
     - 1.56
   * - Supply current (uA)
     - 4.61
     - 4.54
     - 4.61
     - 4.63
     - 4.68
   * - NEF
     - 3.87
     - 4.14
     - 3.46
     - 4.32
     - 3.61

The NEF row of the project holds it to 4.5, which every corner meets.
It is highest at the cold corners, because NEF divides by UT times
4kT, which is 37 % lower at 0 C than at 70 C, while the pair's and
load's flicker does not fall with temperature. In the
ota_noise block bench the pair's flicker is 0.71 uVrms at ss_cold and
ff_cold against 0.64 uVrms at ss_hot and ff_hot, and the load's 0.56
against 0.50 (``make blocks``, schematic).

The split by block names schematic devices, so ``make noise-blocks``
runs it on the schematic. The table gives that split at every corner,
input-referred, with the same run's totals and NEF.

.. list-table::
   :header-rows: 1

   * - Source (uVrms)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Input pair
     - 1.16
     - 1.12
     - 1.21
     - 1.16
     - 1.26
   * - NMOS mirror load
     - 0.85
     - 0.86
     - 0.83
     - 0.89
     - 0.85
   * - Electrodes, 2 x 10 kohm
     - 0.58
     - 0.56
     - 0.62
     - 0.56
     - 0.62
   * - Pseudo-resistors
     - 0.040
     - 0.047
     - 0.038
     - 0.042
     - 0.036
   * - Everything else
     - 0.12
     - 0.11
     - 0.13
     - 0.12
     - 0.14
   * - Total (schematic)
     - 1.56
     - 1.52
     - 1.60
     - 1.57
     - 1.65
   * - NEF (schematic)
     - 3.80
     - 4.06
     - 3.39
     - 4.24
     - 3.53

The extracted core reads 1.7 to 1.9 % above the schematic at every
corner. The model, whose elements carry the full 4kT/R, gives 1.59 to
1.79 uVrms (section 10).

Note that the kit's BSIM4 cards give the pseudo-resistors far less noise
than 4kT/R, so their row above is a lower bound. The model's figure,
2 to 7 % above the extracted channel's, stays under both the limit and
the 3 uVrms stretch target.

The curve gives the input-referred noise density of the noise bench at
tt, from the run of section 3 (extracted core).

.. image:: img/noise.png

6. Start-up and recovery
========================

The startup bench starts with every node and capacitor at 0 V, holds
both electrodes at 0 V while it ramps vdd, vcm and iref together in
100 us, keeps settle high until 0.25 s and records to 0.3 s. It prints
the time after which out and vp both stay within 5 mV of vcm before
settle falls, the largest move of out in the first millisecond after the
falling edge (the release kick, no row), the largest move from 1 ms
after the edge on against out just before it, and the errors of out and
vp from vcm at the end of the record. The table gives the run of
section 3 (extracted core).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - out and vp within 5 mV of vcm (s)
     - 0.101
     - 0.109
     - 0.117
     - 0.087
     - 0.096
   * - Release kick, first millisecond (mV)
     - 2.28
     - 1.83
     - 2.62
     - 2.19
     - 4.09
   * - Largest move from 1 ms after the release (mV)
     - 0.143
     - 0.106
     - 0.104
     - 0.142
     - 0.152
   * - out from vcm at 0.3 s (mV)
     - 0.054
     - 0.056
     - 0.020
     - 0.019
     - 0.042
   * - vp from vcm at 0.3 s (mV)
     - 0.27
     - 0.40
     - 0.44
     - 0.16
     - 0.20

The release at 0.25 s comes at about twice the slowest corner's
settling, and this holds only with the electrodes at 0 V. If the
electrodes' DC level rises with vcm, vp is pushed above vcm during the
ramp and returns far more slowly. That case fails the release at 0.25 s:
vp was still more than 5 mV above vcm when settle fell at tt, ss_cold
and ss_hot (extracted core). A system whose electrodes follow vcm must
hold settle high for longer. The falling edge kicks out by 1.8 to
4.1 mV, most at ff_hot, and from 1 ms after the edge out stays within
0.15 mV of its value just before it. The curve gives out and vp at
ss_cold from the same run, with the release marked. While the supply
ramps, out swings between 0 and 0.98 V for about 0.4 ms at ss_cold
before the loop takes hold. The same bench at ss_cold with a 5 us step
limit (``signoff sim signoff/channel.toml startup --corner ss_cold --at
tmax=5u``) gave the same swing, so it is the channel's and not the time
step's.

.. image:: img/startup.png

``make step`` records the recovery from a 50 mV step on the signal
electrode at tt, on the extracted core, starting from the operating
point. With settle raised for 0.5 s at the step, out moves 855 mV from
vcm and is back within 5 mV of vcm 0.054 s after the step, and the
falling settle edge 0.5 s later does not take it out of that band again.
With settle held low, out rises to its upper end, 854 mV above vcm, and
recovers only after 52.9 s, because vp and vn then move at about
I_sat / Cin. Section 11 gives the same step inside the ECG record, on
the model and on the extracted channel.

7. Driving the ADC sampling capacitor
=====================================

out drives the sampling capacitor of a charge-redistribution ADC with no
buffer between them. The sampling bench starts at the operating point,
closes a kit transmission gate (nfet W 4 um, pfet W 8 um, L 0.15 um) from
out onto five 1 pF MiM units that a kit switch has reset to vss, and
repeats this three times at 4 kS/s with a 100 us track phase. Kit
inverters, fed through 1 kohm from the clock phases, drive both
switches. out carries no static load in this bench. The acquisition time
runs from the closing of the track switch until the sampled voltage
stays within 0.2 mV of out's rest, half an LSB of 12 bits over 1.8 V.
The table gives the run of section 3 (extracted core), worst sample of
each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Acquisition to 0.2 mV (us), at most 50
     - 23.3
     - 27.5
     - 26.7
     - 21.1
     - 35.4
   * - Dip of out when the capacitor connects (mV)
     - 313
     - 313
     - 319
     - 308
     - 310
   * - Sampled voltage less out's rest at the end of the track phase,
       largest of the three samples (mV)
     - -0.036
     - 0.020
     - 0.089
     - 0.023
     - 0.075

The follower recharges the capacitor, and the kick that Cf couples into
vn settles through the loop. An ADC should keep its track phase at least
50 us long and take its sample at the end of it. At 4 kS/s that leaves
150 us of every period for the conversion. Between samples the capacitor
may rest at vss. Only the reset to vss was run. The other benches load
out with a static 5 pF.

8. Pseudo-resistor and replica
==============================

The pr_element block bench drives afe_pr alone as a schematic and
measures the transfer conductance from out to vn, the saturation current
with out 250 mV from vn, the replica's current, VGS and VDS, the
currents on each replica drain and the boost with settle high. It also
measures both elements with settle low and high for the model. The
schematic gives every repeated finger as the drawn unit, repeated with
mult and with half a shared diffusion strip, so the model, whose element
comes from this bench, agrees with the extracted channel's corner within
1.04 % (section 10). The table gives the element and the replica from
the pr_element runs of section 3 at each corner, settle low unless
noted.

.. list-table::
   :header-rows: 1

   * - Corner
     - R (Gohm)
     - 1/(2 pi R Cf) (Hz)
     - I_sat (fA)
     - I_rep (pA)
     - Replica VGS (mV)
     - Replica VDS (mV)
     - Replica VDS, settle high (mV)
   * - tt
     - 429
     - 0.371
     - 113 to 114
     - 94.4
     - 99
     - 480
     - 366
   * - ss_cold
     - 299
     - 0.533
     - 149 to 150
     - 95.4
     - 181
     - 634
     - 415
   * - ss_hot
     - 457
     - 0.348
     - 117 to 135
     - 93.1
     - 28
     - 351
     - 342
   * - ff_cold
     - 438
     - 0.363
     - 103 to 104
     - 96.1
     - 135
     - 542
     - 375
   * - ff_hot
     - 638
     - 0.249
     - 85 to 103
     - 93.7
     - -19
     - 256
     - 298

I_rep moves by less than 4 % over the corners. R rises 1.53 times at ss
and 1.46 times at ff from 0 to 70 C, against the 1.26 of UT alone. The
corner column uses 1 pF for Cf, while the extracted core's Cf is 0.93 to
1.17 pF over the capacitor corners, which section 10 takes into account.

The bench sums the currents into each replica drain (dv on the vcm side,
do on the out side) with settle low, each signed as it enters the node
and given as a share of that side's I_rep. The terms are the junctions
of the 94 replica units, the boost source with its drain junction, the
drain junction of the I_rep source, and the follower short. The
follower's gate term is zero at every corner, since the kit's cards
have gate tunnelling switched off. Both drains give the same figures to
the digits shown. The table gives these terms with the boost figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica junctions (%)
     - Boost source (%)
     - I_rep source (%)
     - Follower short (%)
     - Net (%)
     - Steering switches (% of ib_pr)
     - Boost ratio
     - Boost headroom (mV)
   * - tt
     - -0.051
     - 0.018
     - 0.0008
     - -0.0008
     - -0.034
     - 1.6e-6
     - 925
     - 684
   * - ss_cold
     - -0.0014
     - 0.0005
     - 0.00002
     - -0.00002
     - -0.0009
     - 4.6e-8
     - 699
     - 455
   * - ss_hot
     - -5.74
     - 2.10
     - 0.100
     - -0.074
     - -3.62
     - 1.4e-4
     - 1115
     - 528
   * - ff_cold
     - -0.0013
     - 0.0005
     - 0.00002
     - -0.00002
     - -0.0008
     - 4.7e-8
     - 846
     - 855
   * - ff_hot
     - -5.70
     - 2.12
     - 0.100
     - -0.074
     - -3.55
     - 1.4e-4
     - 1217
     - 932

At 70 C the replica's own junctions take 5.7 % of I_rep from each drain
and the boost source returns 2.1 %, so the net is -3.6 %. The boost
source is 100 fingers of 0.84 by 1 um a side on shared diffusion, not a
copy of the reference's 0.84 by 4 um unit, so its ratio to I_rep does
not track the reference. It runs from 699 (ss_cold) to 1217 (ff_hot),
inside the row's 500 to 2000. The boost ratio is the current into each
replica with settle high over I_rep with settle low, and the headroom is
the boost drain's distance from vdd with settle high and out at 0.75 V.
The steering switches MBN and MBP (L 1 um, as is MBU) leak at most
1.4e-4 % of ib_pr into ib. Every replica drain and gate line keeps at
least 232 mV from either rail with out at either end of its swing, and
each follower sink carries 4.12 to 4.23 nA to vss with settle low.

When settle falls, MBN and MBP let go of the boost gate, and MBU
connects it to MBL, one unit of the reference mirror (about 0.17 nA of
the 20 nA ib_pr), which charges the 0.5 pF MOS capacitor MBC. The boost
therefore fades over about 2 ms while the follower short opens with
settle. While settle is low, MBK and the diode MBD clamp the boost gate
within a PMOS threshold of vdd. CCV and CCO (1 pF each) bridge each
follower from the replica drain to its gate line.

The replica_loop block bench steps I_rep by 10 % with settle low and
high and toggles settle, with 1 us edges and 5 us time steps. It holds
two copies of afe_pr, the second with 1 pF more on gv, as when four
channels share one replica. The table gives the settling of the gate
line gv of the first copy to 1 % of each step, in us, from the
replica_loop runs of section 3 (schematic afe_pr).

.. list-table::
   :header-rows: 1

   * - Event
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - I_rep step, settle low
     - 1316
     - 1294
     - 1865
     - 995
     - 1449
   * - settle rises
     - 38.8
     - 42.9
     - 36.5
     - 40.4
     - 35.0
   * - I_rep step, settle high
     - 18.7
     - 19.2
     - 19.8
     - 17.8
     - 18.8
   * - settle falls
     - 1721
     - 1578
     - 2063
     - 1538
     - 1983

No event overshoots by more than 0.86 % of its step, which the I_rep
step with settle low reaches at ss_hot. The table gives the release,
when settle falls, for gv with both loads. The undershoot is the largest
excursion below the final value and the reversal the largest move
against the fall, both as a share of the step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Undershoot (%)
     - Reversal (%)
     - Settling (us)
     - Undershoot, 1 pF more (%)
     - Reversal, 1 pF more (%)
     - Settling, 1 pF more (us)
   * - tt
     - 1.2e-6
     - 0.136
     - 1721
     - 9.8e-7
     - 0.060
     - 1697
   * - ss_cold
     - 1.1e-6
     - 0.163
     - 1578
     - 2.6e-6
     - 0.080
     - 1549
   * - ss_hot
     - 5.9e-7
     - 0.126
     - 2063
     - 4.2e-7
     - 0.058
     - 2027
   * - ff_cold
     - 0.0025
     - 0.298
     - 1538
     - 2.7e-6
     - 0.139
     - 1520
   * - ff_hot
     - 2.8e-7
     - 0.658
     - 1983
     - 1.3e-7
     - 0.452
     - 1961

The gate lines fall to their final values with no undershoot beyond
0.0025 % of the step at any corner with either load, and settle in 1.5
to 2.1 ms. The out-side line
go reverses by at most 0.68 % (ff_hot) and settles in 1.54 to 2.06 ms.
The replica loops' phase margin is measured by no committed bench,
because afe_pr has no break point inside either loop, and replica_loop
shows the release only at 5 us steps. That bench stands in the pending
list.

9. Layout
=========

The core is drawn by layout/afe_core.tcl, one Magic script that sources
one file a block and places the kit's own devices. Every device size is
read from the leaf netlists, so a size changed in a schematic reaches the
layout. The GDS is built into build/gds by ``make layout`` and never
committed.

.. image:: img/layout.png

The capacitor array (left) holds 16 x 17 units of 22.2 um cap_mim_m3_1,
70 of them dummies. Cin_p and Cin_n are placed in mirror pairs about the
centre, with the two Cf units at the centre, a ring of dummies and fill
dummies at the interior's corners. Bottom plates face the electrodes,
and the top plates (vp, vn) run on metal 4 between the rows. vcm and out
leave the centre on metal 1 straight down, crossing the top-plate tracks
but never running beside them. The OTA (top right) has its input pair in
ABBA and BAAB rows with tied dummies at the row ends, in an n-well of
its own on the tail, and the units of its mirror load interleaved
(M3A, M4A, M3B and so on). afe_pr (bottom right) holds the two deep
n-well pockets: the vcm pocket (PR_r, the vn half of PR_f, the vcm-side
replica and follower) with p-well and ring on vcm, and the out pocket
(the out half of PR_f, its replica and follower) with p-well on out and
ring on vdd.

The table gives the drawn core's figures from ``signoff run
signoff/core.toml``, which ended SIGNOFF PASS, from the block sizes that
the layout script printed for the GDS of that run, and from the
extracted netlist build/extracted/afe_core.spice of the same layout.
Each capacitance is the sum of the extracted capacitors between the nets
named, besides the MiM devices.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Core size
     - 898.2 x 416.6 um, 0.374 mm2
   * - Capacitor array
     - 432.0 x 403.6 um, 0.174 mm2
   * - afe_ota
     - 285.5 x 240.8 um, 0.069 mm2
   * - afe_pr
     - 429.6 x 104.2 um, 0.045 mm2
   * - Extracted capacitance on vp, on vn
     - 6720 fF, 6719 fF
   * - of which to the own electrode (inp on vp, inn on vn)
     - 4479 fF, 4479 fF
   * - vp to vn
     - 717 fF
   * - vp to the OTA's tail, vn to the OTA's tail
     - 752 fF, 694 fF
   * - vp to stage1, vn to the mirror (own pair drains)
     - 358 fF, 358 fF
   * - vp to the mirror, vn to stage1
     - 71 fF, 126 fF
   * - vp to inn, vn to inp
     - 80 fF, 77 fF
   * - out to vn, besides Cf
     - 45.0 fF
   * - Drawn core gain at 40 Hz, loop closed at out, 5 pF
     - 39.87 to 39.98 dB over the five corners
   * - DRC (kit KLayout deck, Magic full rules), LVS
     - no error, 516 devices and 10 ports match

The core is 0.374 mm2 against the plan's 0.2 mm2. afe_pr is drawn about
as wide as the array and the OTA stands above it, so the core is about
twice the array's width, and the three blocks cover 0.288 mm2 of it.
Magic extracts about 45 fF between the metal 4 top-plate strap and the
metal 3 bottom plate of every MiM unit (4479 fF over the 100 units of
Cin_p), on top of the kit's MiM device, which already holds that area.
This reads as a double count. It adds about 4.5 % to Cin and Cf alike,
so it leaves the gain and lowers the extracted high-pass corner by about
4.5 %. The channel simulates the extracted core with its parallel
fingers joined into repeated single fingers (``python3 -m
rouse_afe.merge``), which runs as fast as the schematic and which signoff
checks against the schematic.

10. Behavioural model
=====================

model/afe_channel.va is a Verilog-A model of the channel. ``make model``
compiles it with OpenVAF into build/model/afe_channel.osdi, which
signoff/channel.toml loads through ``[spice] osdi``. Its ports are those
of afe_channel less iref (vdd, vss, inp, inn, vcm, settle, out), and it
holds vp, vn, the feedback element's midpoint mid and the OTA output amp
as internal nodes. Every element is a current contributed from charges
under ddt or from node voltages, so the model is continuous in time and
uses no event or delay operator. The equations are as follows, with the
same element on the vp side as on the vn side for each capacitor.

.. code-block:: text

   capacitor array        i(inp, vp) = c_in   d(v_inp - v_vp)/dt
                          i(vcm, vp) = c_f    d(v_vcm - v_vp)/dt
                          i(vp, vss) = c_node d(v_vp)/dt

   feedback element       u           = i_sat_fb / (2 g_fb)
                          i(out, mid) = i_sat_fb (exp((v_out - v_mid)/u) - 1)
                          i(mid, vn)  = i_sat_fb (exp((v_vcm - v_vn)/u) - exp((v_vcm - v_mid)/u))

   vcm-side element       u_ref       = i_sat_ref / g_ref
                          i(vcm, vp)  = i_sat_ref (exp((v_vcm - v_vp)/u_ref) - 1)

   settle                 b = (1 + tanh((v_settle - v_dd/2) / 25 mV)) / 2
                          x = x_low (x_high / x_low)^b   for each g and i_sat

   OTA                    v_amp + tau d(v_amp)/dt = ota_gain (v_vp - v_vn)
                          tau = ota_gain / (2 pi ota_gbw)
                          v_amp held between out_low and out_high over buf_gain

   buffer                 i(out) = 2 pi buf_bandwidth c_load (v_out - buf_gain v_amp)

   noise                  OTA input: noise_white^2 + noise_flicker / f
                          each element: 4 k T g

The out half of the feedback element has its gate line and body on out,
and the vn half on vcm. Each half passes at most i_sat toward its own
side and grows exponentially the other way, so the pair saturates in both
directions with a conductance g at rest, and the vn half's current falls
as vn rises above vcm. The vcm-side pair shares one gate line and body on
vcm, so it saturates only while vp is above vcm. The output's ends hold
amp with a soft clamp of 5 mV width. The buffer's level shift is left
out, because the loop sets the output's DC level. The elements carry
their full thermal noise, 4kT/R, because the kit's cards give the halves
far less in .noise. The settle switch of the model is a smooth step
between two parameter sets and does not model the boost's 2 ms fade.

The model bench of signoff/channel.toml runs at each corner. It first
runs the block benches below through the corner's header and netlist,
each block alone into its next stage, and writes the parameters into the
model card afe_model.inc of its run folder. It then runs the model's ac
and noise decks (benches/model/ac.sp) and the extracted channel's ac
bench, and prints the model's figures and the error of its high-pass
corner. No parameter comes from the channel's own ac run. The table gives
where each parameter comes from.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block bench
     - Figure
   * - c_in, c_f
     - caps (afe_caps) and the extracted core's netlist
     - MiM unit capacitance at the corner from caps, times the core's
       units between vn and inn or out, plus the extracted parasitic
       capacitance between the same nets
   * - c_node
     - the extracted core's netlist and ota_open
     - every other parasitic capacitance on vn, plus the OTA's input
       charge for a 40 mV step at vp with the output railed
   * - g_fb, i_sat_fb, g_ref, i_sat_ref and their settle values
     - pr_element (afe_pr)
     - transfer conductance from out to vn and from vcm to vp at rest,
       saturation current at 250 mV (feedback element) and 100 mV above
       vcm (vcm-side element), settle low and high
   * - ota_gain, ota_gbw, out_low, out_high
     - ota_open (afe_ota into afe_buf fed from afe_bias)
     - DC gain, gain times frequency at 10 kHz, and out with the servo
       asking 1.5 V past either rail
   * - noise_white, noise_flicker
     - ota_noise
     - fitted to the input density at 1 Hz and 1 kHz
   * - buf_gain, buf_bandwidth
     - buf_load (afe_buf into 5 pF)
     - small-signal gain and -3 dB bandwidth at out = 0.50 V

The ota_open bench measures the OTA's input capacitance as charge for a
step, 16.1 pF at tt, and not as the small-signal figure, which carries
the first stage's Miller capacitance that a railed stage lacks. The
table gives the parameters at every corner, from the model card
afe_model.inc of the model bench in the run of section 3.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - c_in (pF)
     - 104.38
     - 116.82
     - 116.82
     - 92.64
     - 92.64
   * - c_f (pF)
     - 1.044
     - 1.168
     - 1.168
     - 0.927
     - 0.927
   * - c_node (pF)
     - 18.31
     - 18.30
     - 18.47
     - 18.31
     - 18.45
   * - g_fb (pS)
     - 2.330
     - 3.346
     - 2.189
     - 2.283
     - 1.566
   * - i_sat_fb (fA)
     - 113.2
     - 149.8
     - 126.0
     - 103.7
     - 93.6
   * - g_ref (pS)
     - 2.364
     - 3.348
     - 4.980
     - 2.284
     - 4.277
   * - i_sat_ref (fA)
     - 61.5
     - 80.5
     - 155.3
     - 54.9
     - 135.2
   * - g_fb_settle (nS)
     - 2.152
     - 2.165
     - 2.218
     - 2.118
     - 2.106
   * - i_sat_fb_settle (pA)
     - 106.2
     - 98.8
     - 121.0
     - 97.6
     - 116.1
   * - g_ref_settle (nS)
     - 2.153
     - 2.166
     - 2.221
     - 2.118
     - 2.110
   * - i_sat_ref_settle (pA)
     - 58.4
     - 54.3
     - 67.6
     - 53.0
     - 64.0
   * - ota_gain (dB)
     - 95.0
     - 94.4
     - 91.8
     - 96.1
     - 94.1
   * - ota_gbw (MHz)
     - 1.762
     - 1.514
     - 1.518
     - 2.001
     - 2.013
   * - out_low (mV)
     - 0.001
     - 0.000
     - 0.009
     - 0.000
     - 0.013
   * - out_high (V)
     - 1.352
     - 1.129
     - 1.202
     - 1.518
     - 1.591
   * - noise_white (nV/rtHz)
     - 28.6
     - 27.3
     - 31.6
     - 27.0
     - 31.3
   * - noise_flicker (1e-13 V2)
     - 0.809
     - 0.907
     - 0.735
     - 0.903
     - 0.732
   * - buf_gain
     - 0.9902
     - 0.9901
     - 0.9899
     - 0.9904
     - 0.9901
   * - buf_bandwidth (kHz)
     - 717
     - 773
     - 630
     - 786
     - 640
   * - c_load (pF)
     - 5
     - 5
     - 5
     - 5
     - 5

The model agrees with the extracted channel's high-pass corner within
0.11 to 1.04 % over the five corners (section 3), against the 20 % that
the specification allows. Its input-referred noise, 1.59 to 1.79 uVrms,
lies 2 to 7 % above the extracted channel's 1.55 to 1.68 uVrms. Its
low-pass corner, 12.1 to 15.7 kHz, lies 12 to 43 % below the extracted
channel's 13.7 to 27.7 kHz, furthest at ff_hot (15.7 against 27.7 kHz)
and nearest at ss_cold (12.1 against 13.7 kHz). No row holds the model's
low-pass corner, and these runs do not show where the difference comes
from. Under the planted fault irep_ratio_model the model's corner
moves to 2.83 to 4.28 Hz, against 2.80 to 4.29 Hz for the extracted
channel under irep_ratio (section 16).

11. ECG record
==============

rouse_afe writes a 10 s synthetic ECG at 72 beats a minute with a 1 mV R
wave. Each beat is a sum of Gaussian P, Q, R, S and T waves with the
angles, amplitudes and widths of Table 1 of "A Dynamical Model for
Generating Synthetic Electrocardiogram Signals" (IEEE Transactions on
Biomedical Engineering, 2003), the widths scaled with heart rate. The
cycle length varies by 3 % rms and the amplitude by 2 % rms from beat to
beat, from a fixed seed. The record is fed differentially through the
two 10 kohm electrodes (ep = +ecg/2, en = -ecg/2) into the 5 pF load,
with a 50 mV electrode offset on the signal electrode ep.

``make ecg`` runs the record on the model at tt, ss_cold and ff_hot, in
three runs: with the offset present from the start (start), with the
offset arriving as a step with a 100 us edge 1 s into the record and
settle raised for 0.5 s at the step (settle), and with the same step and
settle held low (low). The R-wave gain is the median over the beats that
stay 50 mV inside the output's swing of out at the R peak less out at
the beat's isoelectric point, over the same difference of the input. The
baseline has returned once out stays within 5 mV of the start run, which
is the same record without the step. The last figure is the longest time
that out spends within 50 mV of either end of its swing, the model's
out_low and out_high. The table gives the run of ``make ecg`` on the
final design, model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - R-wave gain, offset from the start (dB)
     - 39.97
     - 39.93
     - 39.98
   * - R-wave gain, step with settle raised (dB)
     - 39.98
     - 39.94
     - 39.99
   * - Baseline back within 5 mV after the step, settle raised (s)
     - 0.524
     - 0.498
     - 0.652
   * - Longest time near a swing end, settle raised (s)
     - 0.047
     - 0.059
     - 0.036
   * - R-wave gain, step with settle low (dB), the one beat before the
       step
     - 39.52
     - 39.43
     - 39.60
   * - Baseline back within 5 mV after the step, settle low
     - not within the record
     - not within the record
     - not within the record
   * - Longest time near a swing end, settle low (s)
     - 9.0
     - 9.0
     - 9.0

The R-wave gain is within 0.08 dB of 40 dB in every run whose beats stay
in the swing. With settle raised, the step drives out to its upper end
for 36 to 59 ms, and the baseline is back within 5 mV 0.50 to 0.65 s
after the step, once settle has fallen. While settle is high the
high-pass corner is about 920 times higher at tt (g_fb_settle over
g_fb), so the P and T waves are shaped and out differs from the record
without the step by more than 5 mV until settle falls. With settle held
low, out stays at its upper end for the rest of the record at every
corner, because vp must return through the vcm-side element at its
saturation current, about 62 fA at tt. The only beat in the swing is
then the first, whose baseline is still settling from the start of the
record, so its gain reads 0.4 to 0.6 dB low. The system must therefore
raise settle after an electrode step.

At tt the second of the record around the step, 0.5 to 1.5 s, with settle
raised, also runs on the extracted channel, and both it and the model
start from their operating points. The outputs are compared sample by
sample on one grid. Before the step they agree within 0.21 mV, and from
60 ms after the step to the end within 1.6 mV. The difference peaks at
344 mV within the first 60 ms after the step, while out leaves its upper
end, and its rms over the whole second is 31.7 mV. The curve gives the tt
record and this slice, model and extracted channel.

.. image:: img/ecg.png

12. Figures for the integrator
==============================

``make integrator`` runs the cmrr bench with 30 fixed-seed mismatch
samples at tt and the zin bench at tt, ss_cold and ff_hot, both on the
extracted core. No row holds these figures. The cmrr bench drives both
electrodes together through their balanced 10 kohm for the common-mode
gain. The table gives the common-mode rejection over the 30 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Median
     - Greatest
   * - CMRR at 50 Hz (dB)
     - 62.5
     - 63.8
     - 65.4
   * - CMRR at 60 Hz (dB)
     - 62.5
     - 63.8
     - 65.4
   * - Common-mode gain at 50 Hz (dB)
     - -25.4
     - -23.9
     - -22.6

The differential gain over the same samples is 39.89 to 39.98 dB. The
common-mode gain spreads by only 2.8 dB over the samples (sigma 0.82 dB),
so most of it is common to every sample rather than drawn by mismatch.
The drawn core gives vp and vn unequal capacitance to the OTA's tail,
mirror and stage1 (section 9), and "rouse-afe design failures" records
this loss under "Common-mode rejection lost in the longer pair's
wiring". An electrode imbalance adds its own conversion on top, which
the bench leaves out.

The zin bench senses the current into each input pin at 10 Hz, and the
differential figure is what a floating source across the two electrodes
sees. The table gives the input impedance.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - inp (Mohm)
     - 3501
     - 3356
     - 3588
   * - inn (Mohm)
     - 148
     - 132
     - 166
   * - Differential (Mohm)
     - 292
     - 263
     - 327

The inp pin sees Cin in series with Cf to vcm, while inn looks into the
virtual ground, so inp is about 24 times higher. The differential input
is 292 Mohm at tt, close to the two 100 pF input capacitors in series.

13. Corners, crossings and mismatch
===================================

Every row above is run by CI at the five corners of the specification.
``make crossings`` runs the shortest bench of every block (ota_open,
bias_out, buf_load, pr_element, replica_loop) and the channel's ac, thd,
startup and sampling benches once more at ff with 1.62 V and 70 C, at ss
with 1.98 V and 0 C, and at two corners whose passives are skewed
against the transistors. Its results are recorded in "rouse-afe corner
crossings".

The corners and crossings together span 0.212 to 0.568 Hz (extracted
core), 5.8 % inside the low end and 5.3 % inside the high end of the
0.2 to 0.6 Hz window. The low end is set by ff_hot with high passives
and the high end by ss_cold with low passives.

``make margin`` runs pr_element once more at ff, 1.98 V and 85 C, outside
the specification's range. From 70 to 85 C there, 1/(2 pi R Cf) falls
from 0.249 to 0.212 Hz, 1.0 %/C, while the net leakage on each replica
drain grows from -3.6 to -13.8 % of I_rep (schematic afe_pr). The
replica's VDS is still 188 mV.

``make mismatch-hot`` runs the ac bench with 30 fixed-seed samples at
ss_hot and ff_hot, where the junctions leak most. The table gives the
spread of that run, extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot, 30 samples
     - ff_hot, 30 samples
   * - High-pass corner (Hz)
     - 0.267 to 0.332, sigma 0.017
     - 0.240 to 0.301, sigma 0.016
   * - Output offset from vcm (mV)
     - -0.47 to 0.45, sigma 0.22
     - -0.71 to 0.39, sigma 0.27
   * - Gain at 40 Hz (dB)
     - 39.89 to 39.97
     - 39.89 to 39.97

The kit's process corners shift an instance by its whole W, so the
schematic of afe_pr gives each repeated finger as the drawn unit with
mult, and the joined extracted netlist does the same. The schematic's
element then gives the extracted channel's corner within 1.04 % at every
corner, as the model's agreement row shows.

14. Simulation options
======================

signoff/channel.toml sets gmin to 1e-18 S, because ngspice's default of
1e-12 S across every junction is close to the element's conductance.
abstol stays at its default of 1 pA. ``make gmin`` runs the ac bench at
tt with gmin a decade higher, and ``make abstol`` runs the ac and thd
benches at tt with abstol at 0.1 pA, both on the extracted core of the
final design. The table gives both studies beside the run at the
project's options.

.. list-table::
   :header-rows: 1

   * - Figure
     - gmin 1e-18 S, abstol 1 pA
     - gmin 1e-17 S
     - abstol 0.1 pA
   * - High-pass corner (Hz)
     - 0.35352
     - 0.35098
     - 0.35352
   * - Mid-band gain at 40 Hz (dB)
     - 39.960
     - 39.894
     - 39.960
   * - Low-pass corner (Hz)
     - 18206
     - 18531
     - 18206
   * - Output offset from vcm (uV)
     - -5.5
     - -5.9
     - -5.5
   * - THD (%) and output shift (mV)
     - 0.093431, 8.2709
     - not run
     - 0.093431, 8.2709

With abstol at 0.1 pA no printed digit moved. A decade more gmin moved
the high-pass corner by 0.72 %, inside the 2 % that ``make gmin``
accepts, and the gain by 0.07 dB.

15. Blocks
==========

The block benches run each leaf alone into its next stage: the OTA into
afe_buf fed from afe_bias, with the channel's wire loads and 5 pF, and
the buffer into 5 pF. The figures below are from ``make blocks`` on the
final design, schematic, at the worst corner of each. The crossings
record gives the same benches at the crossings.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Worst
     - Corner
   * - afe_ota
     - DC gain
     - 91.8 dB
     - ss_hot
   * - afe_ota
     - Gain-bandwidth
     - 1.51 MHz
     - ss_cold
   * - afe_ota
     - Supply current
     - 3.64 uA
     - ff_hot
   * - afe_ota
     - Phase margin at the channel's feedback factor of 1/105
     - 71.2 deg
     - ff_hot
   * - afe_ota
     - Input noise, 0.5 Hz to 1 kHz
     - 1.27 uVrms
     - ss_hot
   * - afe_bias
     - Current output error, ib_ota and ib_pr
     - 0.03 %
     - ff_hot
   * - afe_bias
     - Buffer sink current from bias_buf, error from 1 uA
     - 1.25 %
     - ff_hot
   * - afe_bias
     - Output margin at vdd - 0.85 V
     - 254 mV
     - ss_cold
   * - afe_buf
     - Bandwidth into 5 pF
     - 630 kHz
     - ss_hot
   * - afe_buf
     - Sink margin at out = 0.25 V
     - 204 mV
     - ss_hot
   * - afe_buf
     - Supply current
     - 1.01 uA
     - ff_hot

The OTA is not stable at unity gain on its own. ota_open reads -96 to
-120 deg of phase margin at vout and -114 to -137 deg through the
follower. It is meant to run only in the channel loop, whose feedback
factor is about 1/105, where ota_open gives 71 to 80 deg and the
channel's loop bench 77 to 84 deg. In ota_open, vout rests at 0.939 V
at tt, as in the channel.

16. Planted faults
==================

Each planted fault is a patch under tests/faults whose first lines say
that it is a deliberate test bug. signoff applies it to a copy of the
project, runs its build there and then the item that must catch it. The
table gives the result of the runs named in section 3 and section 9.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
     - Result
   * - pr_gate_on_vcm
     - MFB, the out half of PR_f, gated from the vcm-side gate line, in
       the schematic and the layout script alike
     - out_shift, thd bench
     - 158.5 to 179.4 mV at every corner against 120 mV, THD 0.40 to
       0.60 %, still under 1 %
   * - irep_ratio
     - the I_rep reference typed as 12 units in place of 120, which
       reaches the layout through the netlist
     - hp_corner, ac bench
     - 2.80 to 4.29 Hz at every corner against 1 Hz
   * - irep_ratio_model
     - the same slip, through the block runs that set the model
     - model_hp_corner, model bench
     - 2.83 to 4.28 Hz at every corner against 1 Hz
   * - array_cinn_on_inp
     - one Cin_n unit's bottom plate strapped to the inp bus in the
       array script
     - lvs, signoff/core.toml
     - mismatch of the cap_mim_m3_1 devices on inp and vn

17. Curves
==========

The curves are drawn by ``make plots`` (``python3 -m rouse_afe.plots``)
from the folders of the run ``signoff run signoff/channel.toml`` (gain and
phase, input noise, THD spectrum and power-up, extracted core) and of
``make ecg`` at tt (the ECG record, model, with the slice on the
extracted channel), and are committed as generated files. Each names the
run and the view that made it. The layout picture is drawn by
``$PYTHON_EXE layout/plot_layout.py`` from the built GDS. They appear in
sections 3, 5, 6, 9 and 11.
