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

A Verilog-A model of the channel, model/afe_channel.va, takes its
parameters at each corner from runs of the blocks alone and agrees with
the extracted channel's high-pass corner within 1 % (section 9). It runs
the 10 s synthetic ECG record of section 10.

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
     - 633
     - 355
     - 541
     - 254
     - schematic afe_pr
   * - Replica VDS, settle high, out at 0.75 V (mV)
     - at least 120
     - 369
     - 427
     - 337
     - 380
     - 286
     - schematic afe_pr
   * - Replica drain leakage (% of I_rep)
     - at most 7
     - 0.0526
     - 0.00138
     - 5.88
     - 0.00137
     - 6.27
     - schematic afe_pr
   * - Model against channel, high-pass corner error (%)
     - at most 20
     - 0.09
     - 0.83
     - 0.16
     - 0.82
     - 0.68
     - model and extracted core
   * - High-pass corner of the model (Hz), project row
     - 0.1 to 1
     - 0.347
     - 0.445
     - 0.320
     - 0.383
     - 0.272
     - model
   * - Mid-band gain of the model at 40 Hz (dB)
     - no row
     - 39.97
     - 39.97
     - 39.95
     - 39.97
     - 39.96
     - model
   * - Low-pass corner of the model into 5 pF (kHz)
     - no row
     - 14.9
     - 13.2
     - 12.8
     - 16.9
     - 16.4
     - model
   * - Input-referred noise of the model, 0.5 Hz to 1 kHz (uVrms)
     - no row
     - 1.90
     - 1.90
     - 1.98
     - 1.93
     - 2.03
     - model

The output shift is the mean of out less vcm over the THD record, left
by the out-pocket junction of PR_f that leaks only while out is below
vn. The THD record warms up for 100 cycles and fits a ramp with the
offset, and the drift row shows that the shift has settled. The supply
power is 11.2 uW at 1.8 V and 27 C (limit 15 uW), with the bench current
fed from a source of its own, from the power bench at tt. Over 30
fixed-seed mismatch samples at tt the high-pass corner lies between
0.307 and 0.391 Hz. The replica rows come from the pr_element block
bench, which holds afe_pr alone as a schematic. The model rows come from
the model bench of the same run (section 9), whose error row compares
the model's corner with the extracted channel's ac run at each corner.

The curves give the gain and phase of the ac bench at the five corners
and the spectrum of the THD record at tt, both from the run above.

.. image:: img/gain.png

.. image:: img/thd.png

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
     - 180
     - 31
     - -18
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
     - 182
     - 447
     - 907
   * - DC current through PR_f (fA)
     - 0.0005
     - 0.00006
     - 0.078
     - 0.021

The DC current through PR_f is largest at ss_hot, 0.078 fA, against an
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

The extracted core gives 1.86 uVrms at tt in the run of section 3, and
the model, whose elements carry the full 4kT/R, 1.90 uVrms (section 9).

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
move at about I_sat / Cin. Section 10 gives the same step inside the
ECG record, on the model and on the extracted channel.

7. Pseudo-resistor and replica
==============================

The pr_element block bench drives afe_pr alone as a schematic and
measures the transfer conductance from out to vn, the saturation current
with out 250 mV from vn, the replica's current, VGS and VDS, and its drain
leakage. It also measures both elements with settle low and high for the
model. The schematic gives every repeated finger as the drawn unit,
repeated with mult and with half a shared diffusion strip, so its gate
lines sit within 0.1 mV of the extracted core's at ss_hot and ff_hot.

The table gives the pr_element runs of section 3 at each corner.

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
     - 305
     - 0.522
     - 146 to 147
     - 95.4
     - 180
     - 633
     - 0.001
     - 990
   * - ss_hot
     - 424
     - 0.375
     - 126 to 145
     - 92.8
     - 31
     - 355
     - 5.9
     - 1026
   * - ff_cold
     - 448
     - 0.355
     - 101 to 102
     - 96.0
     - 134
     - 541
     - 0.001
     - 1001
   * - ff_hot
     - 631
     - 0.252
     - 86 to 105
     - 86.9
     - -18
     - 254
     - 6.3
     - 1036

I_rep moves by less than 10 % over the corners. R rises 1.39 times at ss
and 1.41 times at ff from 0 to 70 C, against the 1.26 of UT alone,
because the threshold difference between a 3 um replica finger and a
20 um half has a temperature coefficient of its own. Replica fingers of
L 3 um in place of 2 um narrowed that term, and cost drain leakage (6.3 %
of I_rep at ff_hot, within its 7 % budget). The corner column uses 1 pF
for Cf, while the extracted core's Cf is 0.93 to 1.17 pF over the
capacitor corners, which section 9 takes into account.

The boost ratio is the current into each gate line's replica with settle
high over I_rep with settle low, measured at every corner. The boost
source's drain keeps at least 443 mV from vdd with settle high and out at
0.75 V (ss_cold), and every replica drain and gate line node keeps at
least 234 mV from either rail. Each follower sink carries 3.9 to 4.2 nA
to vss with settle low.

The replica_loop block bench steps I_rep by 10 % with settle low and high
and toggles settle, with 1 us edges. The table gives the gate line gv of
the vcm side at tt and ss_cold from ``make blocks`` (schematic). Overshoot is in percent of the step and settling is to 1 % of it.

.. list-table::
   :header-rows: 1

   * - Event
     - tt overshoot (%)
     - tt settling (us)
     - ss_cold overshoot (%)
     - ss_cold settling (us)
   * - I_rep step, settle low
     - 0.76
     - 1026
     - 0.0001
     - 1032
   * - settle rises
     - 0.00002
     - 321
     - 0.00003
     - 348
   * - I_rep step, settle high
     - 0.0001
     - 91
     - 0.0001
     - 102
   * - settle falls
     - 153
     - 2718
     - 214
     - 3623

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

9. Behavioural model
====================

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
about a fifteenth of it in .noise.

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
step, 5.9 pF at tt, and not as the small-signal figure (15.5 pF at
100 Hz), which carries the first stage's Miller capacitance that a railed
stage lacks. The table gives the parameters at every corner, from the
model bench run by ``signoff sim signoff/channel.toml model --corner X``
on the final design.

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
     - 7.23
     - 7.19
     - 7.22
     - 7.24
     - 7.26
   * - g_fb (pS)
     - 2.282
     - 3.279
     - 2.359
     - 2.233
     - 1.584
   * - i_sat_fb (fA)
     - 110.8
     - 146.7
     - 135.2
     - 101.5
     - 95.6
   * - g_ref (pS)
     - 2.315
     - 3.281
     - 5.166
     - 2.234
     - 4.298
   * - i_sat_ref (fA)
     - 60.3
     - 78.8
     - 160.7
     - 53.7
     - 135.8
   * - g_fb_settle (nS)
     - 2.303
     - 2.940
     - 2.001
     - 2.447
     - 1.638
   * - i_sat_fb_settle (pA)
     - 113.9
     - 134.9
     - 109.0
     - 113.2
     - 90.1
   * - g_ref_settle (nS)
     - 2.304
     - 2.941
     - 2.004
     - 2.448
     - 1.642
   * - i_sat_ref_settle (pA)
     - 62.6
     - 74.3
     - 60.9
     - 61.4
     - 49.6
   * - ota_gain (dB)
     - 89.7
     - 89.5
     - 86.7
     - 91.0
     - 88.4
   * - ota_gbw (MHz)
     - 1.744
     - 1.532
     - 1.477
     - 1.996
     - 1.917
   * - out_low (mV)
     - 0.001
     - 0.000
     - 0.011
     - 0.000
     - 0.016
   * - out_high (V)
     - 1.351
     - 1.129
     - 1.202
     - 1.518
     - 1.590
   * - noise_white (nV/rtHz)
     - 29.8
     - 28.4
     - 32.9
     - 28.0
     - 32.6
   * - noise_flicker (1e-13 V2)
     - 2.26
     - 2.48
     - 2.13
     - 2.47
     - 2.13
   * - buf_gain
     - 0.9898
     - 0.9897
     - 0.9894
     - 0.9900
     - 0.9896
   * - buf_bandwidth (kHz)
     - 750
     - 807
     - 661
     - 820
     - 671
   * - c_load (pF)
     - 5
     - 5
     - 5
     - 5
     - 5

The model agrees with the extracted channel's high-pass corner within
0.09 to 0.83 % over the five corners (section 3), against the 20 % that
the specification allows. Its low-pass corner, 12.8 to 16.9 kHz, is that
of the extracted channel, 12.8 to 17.3 kHz, within 3 %. Its
input-referred noise, 1.90 to 2.03 uVrms, lies 2 to 6 % above the
extracted channel's 1.86 to 1.92 uVrms, because its elements carry the
full 4kT/R. Under the planted fault irep_ratio the model's corner moves
to 2.53 to 4.20 Hz, against 2.51 to 4.16 Hz for the extracted channel
(section 15).

10. ECG record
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
     - 39.96
     - 39.92
     - 39.97
   * - R-wave gain, step with settle raised (dB)
     - 39.97
     - 39.93
     - 39.98
   * - Baseline back within 5 mV after the step, settle raised (s)
     - 0.535
     - 0.498
     - 0.647
   * - Longest time near a swing end, settle raised (s)
     - 0.044
     - 0.043
     - 0.047
   * - R-wave gain, step with settle low (dB), the one beat before the
       step
     - 39.52
     - 39.43
     - 39.58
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
for 43 to 47 ms, and the baseline is back within 5 mV 0.50 to 0.65 s
after the step, once settle has fallen. While settle is high the
high-pass corner is about 1000 times higher, so the P and T waves are
shaped and out differs from the record without the step by more than
5 mV until settle falls. With settle held low, out stays at its upper end
for the rest of the record at every corner, because vp must return
through the vcm-side element at its saturation current, about 60 fA at
tt. The only beat in the swing is then the first, whose baseline is still
settling from the start of the record, so its gain reads 0.4 to 0.6 dB
low. The system must therefore raise settle after an electrode step.

At tt the second of the record around the step, 0.5 to 1.5 s, with settle
raised, also runs on the extracted channel, and both it and the model
start from their operating points. The outputs are compared sample by
sample on one grid. Before the step they agree within 0.15 mV, and from
60 ms after the step to the end within 0.79 mV. The model leaves the
upper end 49.7 ms after the step and the channel 44.7 ms after it, so
the difference peaks at 412 mV in those 5 ms, and its rms over the whole
second is 36.8 mV.

.. image:: img/ecg.png

11. Figures for the integrator
==============================

``make integrator`` runs the cmrr bench with 30 fixed-seed mismatch
samples at tt and the zin bench at tt, ss_cold and ff_hot, both on the
extracted core. No row holds these figures. The cmrr bench drives both
electrodes together through their balanced 10 kohm for the common-mode
gain, so its figure is what the channel's own mismatch leaves. The table
gives the common-mode rejection over the 30 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Median
     - Greatest
   * - CMRR at 50 Hz (dB)
     - 70.4
     - 74.2
     - 81.1
   * - CMRR at 60 Hz (dB)
     - 70.4
     - 74.2
     - 81.1
   * - Common-mode gain at 50 Hz (dB)
     - -41.1
     - -34.2
     - -30.5

The differential gain over the same samples is 39.90 to 39.99 dB. An
electrode imbalance adds its own conversion on top, which the bench
leaves out. The zin bench senses the current into each input pin at
10 Hz, and the differential figure is what a floating source across the
two electrodes sees. The table gives the input impedance.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - inp (Mohm)
     - 4317
     - 4143
     - 4431
   * - inn (Mohm)
     - 147
     - 132
     - 165
   * - Differential (Mohm)
     - 293
     - 263
     - 328

The inp pin sees Cin in series with Cf to vcm, while inn looks into the
virtual ground, so inp is about 30 times higher. The differential input
is 293 Mohm at tt, close to the two 100 pF input capacitors in series.

12. Corners, crossings and mismatch
===================================

Every row above is run by CI at the five corners of the specification.
``make crossings`` runs the shortest bench of every block (ota_open,
bias_out, buf_load, pr_element, replica_loop) and the channel's ac, thd
and startup benches once more at ff with 1.62 V and 70 C, at ss with
1.98 V and 0 C, and at two corners whose passives are skewed against the
transistors. Its results are recorded in doc/crossings.rst.

``make margin`` runs pr_element once more at ff, 1.98 V and 85 C, outside
the specification's range. There the corner rises 0.61 %/C from 70 C
(schematic afe_pr), against 3.3 %/C for the diode-connected replica of
the first build, and the replica's VDS is still 197 mV. doc/crossings.rst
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

The kit's process corners shift an instance by its whole W, so the
schematic of afe_pr gives each repeated finger as the drawn unit with
mult, and the joined extracted netlist does the same. The schematic's
element then gives the extracted channel's corner within 1 % at every
corner, as the model's agreement row shows.

13. Simulation options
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

14. Blocks
==========

The block benches run each leaf alone into its next stage: the OTA into
afe_buf fed from afe_bias, with the channel's wire loads and 5 pF, and
the buffer into 5 pF. The figures below are from ``make blocks`` on the
final design, schematic, at the worst corner of each, and from
``make crossings`` for the crossings.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Worst
     - Corner
   * - afe_ota
     - DC gain
     - 86.7 dB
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
     - Phase margin at the channel's feedback factor of 1/105
     - 83.3 deg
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

The OTA is not stable at unity gain on its own (9 to 19 deg at vout, and
-13 to 1 deg through the follower). It is meant to run only in the
channel loop, whose feedback factor is about 1/105 and whose margin is
above 87 deg in the channel's loop bench. In ota_open, vout rests at
0.940 V at tt, as in the channel.

15. Planted faults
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
     - 158.8 to 179.8 mV at every corner against 120 mV, THD still
       under 1 %
   * - irep_ratio
     - the I_rep reference typed as 12 units in place of 120, which
       reaches the layout through the netlist
     - hp_corner, ac bench
     - 2.51 to 4.16 Hz at every corner against 1 Hz
   * - irep_ratio_model
     - the same slip, through the block runs that set the model
     - model_hp_corner, model bench
     - 2.53 to 4.20 Hz at every corner against 1 Hz
   * - array_cinn_on_inp
     - one Cin_n unit's bottom plate strapped to the inp bus in the
       array script
     - lvs, signoff/core.toml
     - mismatch of the cap_mim_m3_1 devices on inp and vn

16. Curves
==========

The curves are drawn by ``make plots`` (``python3 -m rouse_afe.plots``)
from the folders of the run ``signoff run signoff/channel.toml`` (gain and
phase, input noise, THD spectrum and power-up) and of ``make ecg`` at tt
(the ECG record), and are committed as generated files. Each names the
run and the view that made it. The layout picture is drawn by
``$PYTHON_EXE layout/plot_layout.py`` from the built GDS. They appear in
sections 3, 5, 6, 8 and 10.
