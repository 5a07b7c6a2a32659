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

Each pseudo-resistor is two long nfet_01v8 halves (W 0.5 um, L 20 um) in
series, each in an isolated p-well, with no diffusion between its ends.
A replica of 96 units, each two L 3 um fingers on one drain, carries
I_rep, about 94 pA scaled from the bench current. The replica's drain
drives the gate of an nfet source follower whose source is the gate line
of the replica and of the halves, so each half sits one replica VGS above
its outer terminal and threshold voltage cancels between replica and
element. The replica's VDS is its VGS plus the follower's, at least 262 mV
at every corner, so the replica stays saturated and its current does not
depend on exp(-VDS/UT). The out-side half has its own replica and
follower with source and well on out. The element resistance is then
2 UT / I_sat, with I_sat a fixed fraction of I_rep, and the high-pass
corner follows the bench current and the thermal voltage rather than the
threshold voltage.

While the settle input is high, a boost source of 600 units of the
reference's own pfet finger feeds each replica, about 1000 times I_rep.
The boost is switched at its gate, with nothing in series with its drain,
and a transmission gate shorts each follower, so the boosted replica runs
diode-connected. The element resistance drops by the same factor, and vp,
vn and out reach their operating points within 0.2 s after power-up or an
electrode step.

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
     - bias current, 100 nA into the pin, which needs 0.54 V of headroom
       at ss and 0 C
   * - settle
     - input
     - logic level, high to settle, low in operation
   * - out
     - output
     - rests at vcm, 500 mVpp swing into 5 pF

The drawn core afe_core has the ports vdd, vss, inp, inn, vcm, settle,
vout, out, ib_ota and ib_pr, labelled on metal in its top cell in that
order.

3. Electrical characteristics
=============================

The table gives every row of the specification at each sign-off corner.
All figures come from the run ``signoff run signoff/channel.toml``. In
that run the drawn core is extracted from its layout with its
capacitance, and afe_bias and afe_buf are schematics with junction areas
on every device and the estimated wire loads of spice/afe_wires.spice.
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
     - 39.99
     - 39.91
     - 39.97
     - 39.91
     - 39.90
     - extracted core
   * - High-pass corner (Hz)
     - 0.1 to 1
     - 0.347
     - 0.442
     - 0.321
     - 0.380
     - 0.270
     - extracted core
   * - Low-pass corner into 5 pF (kHz)
     - at least 1
     - 14.9
     - 13.1
     - 12.8
     - 17.3
     - 16.9
     - extracted core
   * - Input-referred noise, 0.5 Hz to 1 kHz (uVrms)
     - at most 5
     - 1.86
     - 1.87
     - 1.89
     - 1.89
     - 1.92
     - extracted core
   * - THD, 5 mVpp at 10 Hz (%)
     - at most 1
     - 0.094
     - 0.110
     - 0.102
     - 0.100
     - 0.094
     - extracted core
   * - Output shift at 500 mVpp, 10 Hz (mV)
     - within 120
     - 8.8
     - 9.2
     - 24.9
     - 9.1
     - 30.8
     - extracted core
   * - Drift of the output's mean, last cycle (mV)
     - within 0.1
     - 0.029
     - 0.010
     - 0.030
     - 0.011
     - 0.065
     - extracted core
   * - Supply rejection at 100 Hz, input-referred (dB)
     - at least 50
     - 99.0
     - 92.5
     - 95.0
     - 99.7
     - 98.1
     - extracted core
   * - Gain on a 1 mVpp 10 Hz sine (dB)
     - 39 to 41
     - 39.94
     - 39.94
     - 39.93
     - 39.95
     - 39.94
     - extracted core
   * - Phase margin of the channel loop (deg)
     - at least 60
     - 89.3
     - 90.7
     - 89.3
     - 89.1
     - 87.7
     - extracted core
   * - Cold power-up to out and vp within 5 mV of vcm (s)
     - at most 1
     - 0.50
     - 0.50
     - 0.50
     - 0.50
     - 0.50
     - extracted core
   * - Replica VDS, settle low (mV)
     - at least 120
     - 479
     - 626
     - 347
     - 549
     - 262
     - schematic afe_pr
   * - Replica VDS, settle high, out at 0.75 V (mV)
     - at least 120
     - 369
     - 423
     - 333
     - 384
     - 290
     - schematic afe_pr
   * - Replica drain leakage (% of I_rep)
     - at most 7
     - 0.0526
     - 0.00146
     - 6.2
     - 0.00129
     - 5.94
     - schematic afe_pr

The output shift is the mean of out less vcm over the THD record, left
by the out-pocket junction of PR_f that leaks only while out is below
vn. The THD record warms up for 100 cycles and fits a ramp with the
offset, and the drift row shows that the shift has settled. The supply
power is 11.2 uW at 1.8 V and 27 C (limit 15 uW), with the bench current
fed from a source of its own, from the power bench at tt. Over 30
fixed-seed mismatch samples at tt the high-pass corner lies between
0.307 and 0.391 Hz. The replica rows come from the pr_element block
bench, which holds afe_pr alone as a schematic.

The power-up figure is 0.50 s at every corner because the falling settle
edge kicks out by 6.7 to 8.1 mV for well under a millisecond. Before the
edge, out and vp are within 5 mV of vcm from 0.075 s (ff_cold) to
0.129 s (ss_hot), from the same run's records. The kick comes from the
gate lines, which dip when settle falls (section 7).

The low-frequency response of the ac bench flattens near -6 dB below the
corner, because the reference input reaches out with a gain of one half
until its own corner, Cin times the PR_r resistance, at a few millihertz.

4. Operating points
===================

The table is printed by ``make op`` from the op bench, at rest and over
two cycles of a 500 mVpp output at 10 Hz. The op bench probes devices by
their schematic names, so it runs on the schematic of the whole channel.
Each margin is the device's magnitude of VDS less that of the model's
VDSAT, and every one must be at least 150 mV.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - vcm + VSG of the pair (V), at most 1.47
     - 1.244
     - 1.314
     - 1.167
     - 1.144
   * - OTA output vout at rest (V)
     - 0.940
     - 0.984
     - 0.911
     - 0.878
   * - Replica VGS (mV)
     - 99
     - 174
     - 25
     - -12
   * - Pair margin, M1 / M2 (mV)
     - 347 / 339
     - 410 / 394
     - 246 / 236
     - 250 / 252
   * - Tail margin over the swing (mV)
     - 512
     - 266
     - 403
     - 786
   * - Second-stage source M7 margin over the swing (mV)
     - 568
     - 347
     - 410
     - 802
   * - Second-stage M6 margin over the swing (mV)
     - 401
     - 467
     - 331
     - 305
   * - Buffer sink margin over the swing (mV)
     - 205
     - 209
     - 200
     - 200
   * - Wilson outputs ib_ota / ib_buf / ib_pr (mV)
     - 589 / 578 / 655
     - 298 / 286 / 370
     - 510 / 501 / 576
     - 927 / 915 / 989
   * - Out-side replica source margin over the swing (mV)
     - 511
     - 189
     - 455
     - 899
   * - DC current through PR_f (fA)
     - 0.0007
     - 0.0001
     - 0.077
     - 0.021

The DC current through PR_f is largest at ss_hot, 0.077 fA, against an
element saturation current of about 110 fA.

Note that the kit's cards have gate tunnelling switched off, so the
4000 um2 of pair gate on vp and vn leaks nothing in these runs. That
leakage must be bounded from foundry data against the 20 fA budget for
DC current into vp or vn.

5. Noise
========

The noise bench runs .noise from 0.4 Hz to 1.25 kHz and integrates the
output density from 0.5 Hz to 1 kHz. The input-referred figure is that
over the gain at 40 Hz, with both 10 kohm electrodes in the circuit. The
split by block names schematic devices, so ``make noise-blocks`` runs it
on the schematic. The table gives that split at tt.

.. list-table::
   :header-rows: 1

   * - Source
     - uVrms
   * - Input pair
     - 1.47
   * - NMOS mirror load
     - 0.92
   * - Electrodes, 2 x 10 kohm
     - 0.59
   * - Pseudo-resistors
     - 0.04
   * - Everything else
     - 0.07
   * - Total (schematic)
     - 1.83

The extracted core gives 1.86 uVrms at tt in the run of section 3.

Note that the kit's BSIM4 cards give the pseudo-resistors far less noise
than 4kT/R. The kT/C estimate for the two elements, shaped by the
high-pass corner, is about 0.6 uVrms input-referred. Added in quadrature
it raises the total to about 2.0 uVrms, still under both the limit and
the 3 uVrms stretch target.

.. image:: img/noise.png

6. Start-up and recovery
========================

The startup bench starts with every node and capacitor at 0 V, ramps
vdd, vcm and iref together in 100 us, and holds settle high for 0.5 s.
The figure is the time after which both out and vp stay within 5 mV of
vcm. Out and vp end the 2 s record within 0.08 mV of vcm at every
corner, in the run of section 3.

.. image:: img/startup.png

``make step`` records the recovery from a 50 mV step on the signal
electrode at tt, on the extracted core. With settle raised for 0.5 s at
the step, out is back within 5 mV of vcm 0.050 s after the step, and the
falling settle edge then kicks it by 6.9 mV for a moment, so the printed
recovery_s reads 0.5 s. With settle held low, out stays at the rail,
0.85 V above vcm, and recovers only after 53 s, because vp and vn then
move at about I_sat / Cin.

7. Pseudo-resistor and replica
==============================

The pr_element block bench drives afe_pr alone as a schematic and
measures the transfer conductance from out to vn, the saturation current
with out 250 mV from vn, the replica's current, VGS and VDS, and its drain
leakage. The corner column is 1/(2 pi R Cf) with Cf of 1 pF. The figures
come from the pr_element runs of the signoff run and of ``make margin``.

The table gives the run of section 3 at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - R (Gohm)
     - 1/(2 pi R Cf) (Hz)
     - I_sat (fA)
     - I_rep (pA)
     - Replica VGS (mV)
     - Replica VDS (mV)
     - Replica leakage (% of I_rep)
     - Boost ratio
   * - tt
     - 438
     - 0.363
     - 110 to 111
     - 94.3
     - 99
     - 479
     - 0.05
     - 1014
   * - ss_cold
     - 362
     - 0.44
     - 123 to 124
     - 90.2
     - 174
     - 626
     - 0.001
     - 1048
   * - ss_hot
     - 489
     - 0.326
     - 109 to 127
     - 88.0
     - 25
     - 347
     - 6.2
     - 1083
   * - ff_cold
     - 375
     - 0.425
     - 121 to 122
     - 101.5
     - 140
     - 549
     - 0.001
     - 945
   * - ff_hot
     - 545
     - 0.292
     - 99 to 120
     - 91.7
     - -12
     - 262
     - 5.94
     - 980

I_rep moves by less than 8 % over the corners. R rises 1.35 times at ss
and 1.45 times at ff from 0 to 70 C, against the 1.26 of UT alone,
because the threshold difference between a 3 um replica finger and a
20 um half has a temperature coefficient of its own. Replica fingers of
L 3 um in place of 2 um narrowed that term, and cost drain leakage (6.2 %
of I_rep at ss_hot, within its 7 % budget).

The boost ratio is the current into each gate line's replica with settle
high over I_rep with settle low, measured at every corner. The boost
source's drain keeps at least 447 mV from vdd with settle high and out at
0.75 V (ss_cold), and every replica drain and gate line node keeps at
least 240 mV from either rail. Each follower sink carries 3.9 to 4.2 nA
to vss with settle low.

The replica_loop block bench steps I_rep by 10 % with settle low and high
and toggles settle, with 1 us edges. The table gives the gate line gv of
the vcm side at tt and ss_cold (schematic); the out side's go is within
1 %. Overshoot is in percent of the step and settling is to 1 % of it.

.. list-table::
   :header-rows: 1

   * - Event
     - tt overshoot (%)
     - tt settling (us)
     - ss_cold overshoot (%)
     - ss_cold settling (us)
   * - I_rep step, settle low
     - 0.0002
     - 1030
     - 0.0006
     - 1100
   * - settle rises
     - 0.00002
     - 321
     - 0.00003
     - 346
   * - I_rep step, settle high
     - 0.00002
     - 91
     - 0.0001
     - 102
   * - settle falls
     - 152
     - 2725
     - 210
     - 3800

No event rings. When settle falls, the boosted replica, its gate still
high, pulls its drain to its source and cuts the follower off, and the
4 nA sink pulls the gate line down past its target before I_rep can
recharge the drain. The halves are then off for 2 to 4 ms, which the
start-up and step records absorb. This undershoot is recorded here and is
not mended. With afe_pr extracted alone, at tt, the settling times grow to
2153 us (settle low) and 5986 us (settle falls), because of the drawn
wiring on the drain and gate line nodes.

8. Layout
=========

The core is drawn by layout/afe_core.tcl, one Magic script that sources
one file a block and places the kit's own devices. Every device size is
read from the leaf netlists, so a size changed in a schematic reaches the
layout. The GDS is built into build/gds by ``make layout`` and never
committed.

.. image:: img/layout.png

The capacitor array (left) holds 16 x 17 units of 22.2 um cap_mim_m3_1.
Cin_p and Cin_n are placed in mirror pairs about the centre, with the two
Cf units at the centre and a ring of 62 dummies, plus 8 fill dummies at
the interior's corners. Bottom plates face the electrodes, and the top
plates (vp, vn) run on metal 4 between the rows. vcm and out leave the
centre on metal 1 straight down, crossing the top-plate tracks but never
running beside them. The OTA (top right) has its input pair in four
ABBA and BAAB rows with tied dummies at the row ends, in an n-well of its
own on the tail, and its mirror load units interleaved. afe_pr (bottom
right) holds the two deep n-well pockets: the vcm pocket (PR_r, the vn
half of PR_f, the vcm-side replica and follower) with p-well and ring on
vcm, and the out pocket (the out half of PR_f, its replica and follower)
with p-well on out and ring on vdd.

The table gives the drawn core's figures from ``signoff run
signoff/core.toml`` and the extracted netlist of ``signoff extract
signoff/core.toml``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Core size
     - 884.6 x 418.6 um, 0.370 mm2
   * - Capacitor array
     - 432.0 x 403.6 um, 0.174 mm2
   * - afe_ota, afe_pr
     - 160.6 x 227.6 um, 416.0 x 166.0 um
   * - Extracted capacitance on vp, on vn, besides the MiM units
     - 5862 fF, 5862 fF
   * - of which to the own electrode (inp on vp, inn on vn)
     - 4479 fF
   * - vp to vn
     - 667 fF
   * - vp to inn, vn to inp
     - 80 fF, 77 fF
   * - out to vn, besides Cf
     - 45.0 fF
   * - Drawn core gain at 40 Hz, loop closed at out, 5 pF
     - 39.95 to 39.99 dB over the five corners
   * - DRC (kit KLayout deck, Magic full rules), LVS
     - no error, match

The core is 0.370 mm2 against the plan's 0.2 mm2, because afe_pr's boost
sources (1200 fingers of the reference's 0.84 by 4 um unit) and its two
pockets take a block as wide as the array. Magic extracts about 45 fF
between the metal 4 top-plate strap and the metal 3 bottom plate of every
MiM unit, on top of the kit's MiM device, which already holds that
area. This reads as a double count. It adds 4.5 % to Cin and Cf alike,
so it leaves the gain and lowers the extracted high-pass corner by about
4.5 %. The channel simulates the extracted core with its parallel
fingers joined into repeated single fingers (``python3 -m
rouse_afe.merge``), which runs as fast as the schematic and which signoff
checks against the schematic.

9. Corners, crossings and mismatch
==================================

Every row above is run by CI at the five corners of the specification.
``make crossings`` runs the shortest bench of every block (ota_open,
bias_out, buf_load, pr_element, replica_loop) and the channel's ac, thd
and startup benches once more at ff with 1.62 V and 70 C, at ss with
1.98 V and 0 C, and at two corners whose passives are skewed against the
transistors. Its results are recorded in doc/crossings.rst.

``make margin`` runs pr_element once more at ff, 1.98 V and 85 C, outside
the specification's range. There the corner rises 0.50 %/C from 70 C
(schematic afe_pr), against 3.3 %/C for the diode-connected replica of
the first build, and the replica's VDS is still 205 mV. doc/crossings.rst
gives the run.

The corners and crossings together span 0.214 to 0.561 Hz (extracted
core), about 7 % inside either end of the 0.2 to 0.6 Hz window.

``make mismatch-hot`` runs the ac bench with 30 fixed-seed samples at
ss_hot and ff_hot, where the junctions leak most. The table gives the
spread of that run, extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot, 30 samples
     - ff_hot, 30 samples
   * - High-pass corner (Hz)
     - 0.290 to 0.357, sigma 0.014
     - 0.242 to 0.309, sigma 0.013
   * - Output offset from vcm (mV)
     - -0.80 to 1.00, sigma 0.48
     - -1.14 to 1.09, sigma 0.59
   * - Gain at 40 Hz (dB)
     - 39.89 to 39.98
     - 39.90 to 39.98

Note that the schematic and the extracted core give different corners at
ss and ff. The schematic's replica units are W 1 um with two fingers,
and the kit's process corners shift an instance by its whole W, while the
layout draws each finger as a device of 0.5 um. The extracted corners
spread 1.66 to 1, the schematic's 1.93 to 1 (0.277 to 0.462 Hz).

10. Simulation options
======================

signoff/channel.toml sets gmin to 1e-18 S, because ngspice's default of
1e-12 S across every junction is close to the element's conductance.
abstol stays at its default of 1 pA. ``make gmin`` runs the ac bench at
tt with gmin a decade higher, and ``make abstol`` runs the ac and thd
benches at tt with abstol at 0.1 pA. In both studies, run on the
extracted core of the final design, no printed digit of the high-pass
corner, THD or output shift moved (fhp_hz 0.34746 Hz, thd_pct 0.094447 %,
out_shift_mv 8.7807 mV). The gmin study moved the output offset from
25.9 to 26.5 uV and the low-pass corner by 3 Hz.

11. Blocks
==========

The block benches run each leaf alone into its next stage. The figures
below are from ``make blocks``, schematic, at the worst corner of each,
and from ``make crossings`` for the crossings.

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
whose feedback factor is about 1/105 and whose margin is above 87 deg.

12. Planted faults
==================

Each planted fault is a patch under tests/faults whose first lines say
that it is a deliberate test bug. signoff applies it to a copy of the
project, runs its build there and then the item that must catch it. The
table gives the result of the runs named in section 3 and section 8.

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
     - 158.5 to 179.8 mV at every corner against 120 mV, THD still
       under 1 %
   * - irep_ratio
     - the I_rep reference typed as 12 fingers in place of 120, which
       reaches the layout through the netlist
     - hp_corner, ac bench
     - 2.41 to 3.99 Hz at every corner against 1 Hz
   * - array_cinn_on_inp
     - one Cin_n unit's bottom plate strapped to the inp bus in the
       array script
     - lvs, signoff/core.toml
     - mismatch of the cap_mim_m3_1 devices on inp and vn

13. Curves
==========

The curves are drawn by ``make plots`` (``python3 -m rouse_afe.plots``)
from the folders of the run ``signoff run signoff/channel.toml``, and are
committed as generated files. The layout picture is drawn by
``$PYTHON_EXE layout/plot_layout.py`` from the built GDS.

.. image:: img/gain.png

14. Not built yet
=================

The Verilog-A model with its agreement row, its own corner row and the
fault entry that moves it, and the 10 s ECG record are not built yet and
stand in signoff/pending.
