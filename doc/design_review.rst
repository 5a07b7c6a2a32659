===================================
rouse-afe design review of the plan
===================================

1. Method
=========

The plan was reviewed by reading it against the specification, for
ordinary operation, limits and mode changes, and the budgets. Each
failing case of findings 1 to 8 was worked by hand from the kit's model
cards and test data, and none was simulated during that review.
Findings 9 to 12 come from a read of the channel as first built, with
its pr_element, thd and ac benches run again at the corners named.
Findings 13 to 17 come from a read of the plan as changed by them,
worked by hand. Findings 18 to 21 come from a read of the benches and
leaf netlists. Findings 22 to 31 come from a review of the landed channel,
with its netlists, benches and layout and runs in a copy of the project,
and findings 32 to 42 from reviews of the plans for the four-channel
version and the chopped mode, worked by hand. Finding 43 was met while
the start-up bench was built.
The tests that each case needs are run by the benches named in the last
column.

2. Findings
===========

The table lists every finding, the fix now in the plan and the test or
run that covers it. Severity is high where a row of the specification
fails outright, and medium where a budget or a margin is lost.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - PMOS pair with vcm at 0.9 V has no tail headroom at ss, 1.62 V
       and 0 C, because VSG1 reaches 0.86 to 0.99 V.
     - high
     - The loop closes at the buffer output, vcm moves to 0.50 V, and
       the pair is W/L 2000 with its n-well on the tail.
     - ``make op`` prints the tail and every headroom row at tt and
       ss_cold.
   * - 2
     - A PMOS Wilson stacks two VSG above 1.62 V, and an NMOS Wilson
       output under a 1.0 V PMOS diode is starved.
     - high
     - NMOS Wilsons only, each output drawn from a consumer PMOS diode
       with VSG at most 0.85 V at ss_cold.
     - ``make op``, Wilson output margins at ss_cold.
   * - 3
     - Reverse-biased pseudo-resistor junctions on vp and vn leak
       about 66 fA at 70 C, above the element's saturation current.
     - high
     - NMOS units in isolated p-wells at vcm and at out, so no junction
       on vp or vn is reverse-biased.
     - ac bench at ss_hot and ff_hot with junction areas, printing the
       DC current through PR_f (``prf_dc_fa``).
   * - 4
     - ngspice's default gmin of 1e-12 S is comparable to the element
       and moves the corner, and a failed operating point falls back to
       a transient one without notice.
     - high
     - gmin of 1e-18 S in the sign-off options, with abstol at its
       default (finding 21). A bench whose log shows the fallback prints
       no figure.
     - ``make gmin`` runs the ac bench with gmin a decade apart and
       compares the corners within 2 %.
   * - 5
     - The noise budget assumed a pair gm that the first sizing could
       not reach and left out the load's flicker.
     - medium
     - Pair W/L about 2000 in weak inversion, W L of 2000 um2 or more,
       load of 250 um2 or more with L of 20 um.
     - noise bench, contributions of pair, load, pseudo-resistors and
       electrodes at tt.
   * - 6
     - The Tohm nodes slew at I_sat / Cf, so a 50 mV electrode step
       rails the output for about 20 s, which a start at the operating
       point never shows.
     - medium
     - The settle input, and the element's I_sat carried into the
       model.
     - ``make step`` records the recovery from a 50 mV step at tt, with
       settle raised and held low.
   * - 7
     - Internal diffusions of a series-unit element and of the replica
       leak past I_sat at 70 C and turn the element into a lossy ladder.
     - high
     - Cf of 1 pF and Cin of 100 pF, each half one long device with no
       inner diffusion, replica fingers one tenth as long sharing their
       drains.
     - pr_element block bench at ss_hot and ff_hot (element R, replica
       leakage), thd bench at every corner with the output shift at
       500 mVpp (``out_shift_mv``).
   * - 8
     - At power-up vp and vn move at I_sat / Cin, about 1 mV/s, and
       take minutes to reach vcm.
     - high
     - settle raises I_rep about 1000 times while high.
     - startup bench at every corner, from a cold supply.
   * - 9
     - A diode-connected replica has VDS equal to its VGS, 14 mV at
       ff_hot, so its current and the element's R depend on the
       threshold voltage again at the hot corners.
     - high
     - Each replica drives its gate line through an nfet source
       follower, so its VDS is its VGS plus the follower's VGS.
     - ``replica_vds`` row on pr_element at every corner (at least
       120 mV). Schematic afe_pr: 262 to 626 mV over the corners in
       the sign-off run, and the margin run of ``make margin`` at ff,
       1.98 V and 85 C. Met.
   * - 10
     - The power bench fed iref from the supply source, so its figure
       held 0.18 uW of bench current.
     - medium
     - iref has a source of its own in the power bench.
     - ``power`` row at tt. Met.
   * - 11
     - Only pr_element ran at the crossings.
     - medium
     - ``make crossings`` runs ota_open, bias_out, buf_load,
       pr_element, replica_loop, ac, thd and startup at every crossing.
     - ``make crossings``, recorded in doc/crossings.rst. Met.
   * - 12
     - Mismatch was sampled only at 27 C, where the junctions leak 80
       times less than at 70 C.
     - medium
     - None in CI, whose locked mismatch row is at tt.
       ``make mismatch-hot`` runs 30 fixed-seed samples at ss_hot and
       ff_hot.
     - ``make mismatch-hot``, recorded in the datasheet.
   * - 13
     - With the follower raising the replica drain, a series nfet switch
       in the boost path has no VGS at 1.62 V and the boost falls to
       about 6 times.
     - high
     - The boost pfet is switched at its gate, with nothing in series
       with its drain.
     - ``boost_headroom`` row on pr_element, at least 150 mV (455 mV at
       ss_cold with out at 0.75 V, schematic), and the start-up rows at
       every corner. Met.
   * - 14
     - With settle high the replica's gm rises 1000 times and the loop
       of drain, follower and gate line keeps 5 to 10 deg.
     - high
     - While settle is high a transmission gate shorts each follower,
       so the boosted replica runs diode-connected, and a 0.24 pF
       capacitor on each drain sets the loop's pole with settle low.
     - replica_loop bench, both loops and settle states: no ringing at
       its 5 us steps. The undershoot at the falling settle edge, 78 to
       212 % of the step as first built, is gone since the slow release
       of finding 22.
   * - 15
     - With the replica saturated the corner spreads 2.1 to 1, because R
       follows UT and the threshold difference between a short replica
       finger and a long half.
     - medium
     - Replica fingers of L 3 um in place of 2 um, which narrowed the
       schematic spread from 2.16 to 1.93, and 94 units, which centre the
       extracted corner between the skewed-passive crossings.
     - ``hp_corner`` and ``hp_corner_narrow`` at every corner,
       ``make crossings`` and ``make margin``. The corners lie inside
       0.266 to 0.454 Hz. The two skewed-passive crossings spread the
       corner 2.69 to 1, wider than the 2.45 to 1 of that window, so
       they keep 5.8 and 5.3 % of margin at each end of 0.2 to 0.6 Hz,
       not 10 %.
   * - 16
     - The 3 % replica leakage budget cannot be met together with the
       length match.
     - medium
     - The budget is 7 % at 70 C, counted in the corner budget.
     - ``replica_leak`` row on pr_element at every corner (5.74 % at
       ss_hot, schematic afe_pr). Met.
   * - 17
     - The planned gate fault moves no locked row: THD stays under 1 %
       while the output's mean shifts about 0.18 V.
     - medium
     - The project's ``out_shift`` row on the thd bench, the output's
       mean within 0.12 V of vcm.
     - ``[[fault]] pr_gate_on_vcm`` aimed at ``out_shift``.
   * - 18
     - The THD record warmed up 40 cycles, while the output shift
       settles in 1.7 to 3.6 s.
     - medium
     - 100 cycles of warm-up, a ramp term fitted with the offset, and
       the last cycle's drift printed.
     - ``out_settled`` row, drift at most 0.1 mV a cycle at every
       corner. Met.
   * - 19
     - The settle boost was 460 times I_rep, because its L 1 fingers
       did not track the L 4 reference.
     - medium
     - The boost was first 600 fingers of the reference's own unit.
       Since finding 29 it is 100 denser fingers that do not track the
       reference, because the ratio needs only 500 to 2000.
     - ``boost_ratio`` row on pr_element at every corner, 500 to 2000:
       699 to 1217 (schematic). Met.
   * - 20
     - The OTA block benches load the OTA with a stand-in follower and
       an ideal sink in place of afe_buf.
     - medium
     - ota_open and ota_noise load the OTA with afe_buf fed from
       afe_bias, with the channel's wire loads and 5 pF.
     - ota_open at tt: vout 0.940 V, as in the channel (schematic).
   * - 21
     - The table gave abstol as 1e-18 while only gmin is set, and the
       default abstol of 1 pA is 5 to 10 times I_sat.
     - low
     - The options set gmin alone, and this table says so. The ac and
       thd benches run at tt with abstol a decade lower.
     - ``make abstol`` on the extracted core: no printed digit of the
       high-pass corner, THD or output shift moved. Recorded in the
       datasheet.
   * - 22
     - When settle falls, boost_gate reaches vdd in under 1 us and the
       boost units couple the edge into the replica drain. The boost is
       gone while the replica keeps its boosted VGS, the drain falls to
       vcm, the follower cuts off, and the gate lines dip 148 to 208 %
       of the step below their target for 3 to 6 ms.
     - high
     - boost_gate rises through one unit of the reference mirror into a
       0.5 pF MOS capacitor, so the boost fades over about 2 ms and the
       gate lines fall monotonically to their settle-low values. A clamp
       holds the boost gate within a PMOS threshold of vdd while settle
       is low.
     - ``release_undershoot`` row on replica_loop at every corner, as
       the channel loads gv and with 1 pF more, at most 10 % of the step:
       0.0025 % at most, settled in about 1.7 ms (schematic afe_pr). Met.
   * - 23
     - The same hard release kicks out by 5 to 8 mV through the
       out-side replica's loop capacitor.
     - medium
     - The slow release of finding 22.
     - ``startup_release`` row on the startup bench, out within 1 mV
       of its value before the release from 1 ms after it: 0.15 mV at
       most (extracted core). Met. The edge itself still kicks out by 1.8
       to 4.1 mV for under a millisecond (``release_kick_mv``).
   * - 24
     - The L 0.15 um switches that steer boost_gate leak 1.4 nA of
       ib_pr's 20 nA at ff_hot, which lowers I_rep and moves the corner
       about 7 %.
     - medium
     - MBN, MBP and MBU, which steer the boost gate, are L 1 um.
     - ``steer_leak`` row on pr_element at every corner, at most 1 %
       of ib_pr: 0.00014 % at most (schematic afe_pr). Met.
   * - 25
     - The power-up bench released settle at 0.5 s, and its settling
       row read 0.50 s at every corner: it measured the bench's own
       schedule and not the channel.
     - medium
     - settle falls at 0.25 s, about twice the slowest settling, and
       the bench prints the settling before the release, the kick of the
       first millisecond and out's excursion after it as separate
       figures.
     - ``startup_settle`` (0.087 to 0.117 s) and ``startup_release``
       rows at every corner (extracted core). Met.
   * - 26
     - Less than half of the channel's 6.2 uA reached the input pair,
       the low-pass corner was four times what the band needs, and the
       in-band NEF was 5.4.
     - medium
     - The OTA reference falls to 0.12 uA with a 1:25 tail mirror, the
       second stage to 0.48 uA, and the buffer's sink takes its gate from
       a diode line of afe_bias, without its turn-round: 4.6 uA in all.
       The pair is L 2 um and W 4000 um, and the load seven L 20 um units
       a side.
     - ``nef`` row on the noise bench at every corner, at most 4.5:
       3.46 to 4.32, and ``power_budget`` at tt, at most 9 uW: 8.30 uW
       (extracted core). Met. The stretch of 4.0 is missed at ss_cold and
       ff_cold.
   * - 27
     - Every bench loaded out with a static capacitor, while an ADC
       connects a discharged sampling capacitor at each sample. In a
       copy at tt out dipped 229 mV and the sample was still 0.42 to
       0.51 mV high after 20 us.
     - medium
     - The sampling bench closes a kit transmission gate from out onto
       a 5 pF capacitor reset to vss by a kit switch, at 4 kS/s with real
       edges.
     - ``sampling_acquisition`` row at every corner, at most 50 us:
       21 to 35 us (extracted core). Met.
   * - 28
     - Two slips in the ECG record passed the package's tests (wave
       widths scaled the wrong way with the heart rate, and a beat window
       that ran to the next R peak), and three refusal tests checked
       only the exit status.
     - low
     - Tests pin the wave widths at 72 and 120 beats a minute, keep a
       beat whose gain differs beside a railed stretch in both orders,
       and assert the message of every refusal test.
     - The package's tests. Each slip, applied by hand to a scratch
       copy, failed at least two of them.
   * - 29
     - The drawn core is 0.370 mm2, a third of it empty or spacing, the
       mirror load runs ABAB without end dummies, vp and vn run side by
       side with 0.67 pF between them, and the array's pitch moves the
       input centroids off the Cf column.
     - medium
     - Open. The core is redrawn as a compact column beside the array
       with the matching listed in section 3 of the plan.
     - Not built yet. Listed in signoff/pending.
   * - 30
     - The leaf schematics hold devices and labels with no wires, so
       they do not show the circuit.
     - low
     - Open. Each leaf is redrawn in signal flow with wires.
     - Not built yet. Listed in signoff/pending.
   * - 31
     - The boost's own drains leak 11.5 pA into each replica drain at
       ff_hot and ss_hot, 12 to 13 % of I_rep, uncounted and of the
       opposite sign to the replica's own leakage.
     - medium
     - The boost is 100 fingers of 0.84 by 1 um a side on shared
       diffusion in place of 600 separate units, and pr_element prints
       every junction term on each replica drain and the net.
     - ``replica_leak`` and ``boost_leak`` rows on pr_element at every
       corner, each at most 7 % of I_rep: 5.74 % and 2.12 % at most
       (schematic afe_pr), and ``boost_ratio``, 500 to 2000: 699 to 1217.
       Met.
   * - 32
     - In the four-channel version, each channel's corner follows its
       own halves, replica and mirror unit, and the range of four
       exceeds 1.2 in about one sample in five.
     - medium
     - The match is held to max/min 1.35 within each sample, with a
       larger per-channel I_rep output unit.
     - Four-channel version, not built yet. Listed in signoff/pending.
   * - 33
     - With a slow release, a follower short or extra sink that switches
       off with settle leaves the loop at about 7 deg of phase margin
       while the boost still carries about 100 nA.
     - high
     - A 1 pF capacitor bridges each follower from the replica drain
       to its gate line and does not fade. The follower short still
       opens with settle.
     - replica_loop with gv loaded by 1 pF more at every corner: no
       undershoot. The phase margin itself, 44 deg at least in a study
       on a copy of afe_pr with a break at the replica gates, has no
       committed bench, because the cell has no such break point. Listed
       in signoff/pending.
   * - 34
     - Moving the vcm-side replica into a leaf of its own would take it
       out of the drawn core.
     - medium
     - Open. afe_core becomes afe_rep beside one afe_slice, drawn by
       the same script.
     - Not built yet. Listed in signoff/pending.
   * - 35
     - The four-channel top level's routes between drawn leaves carry no
       load in simulation.
     - medium
     - Estimated wire loads on gv, boost_gate, settle_b, the bias lines
       and each out at the four-channel top level.
     - Four-channel version, not built yet. Listed in signoff/pending.
   * - 36
     - A gain match of 0.05 dB between four channels fails about one
       30-sample run in five.
     - low
     - The match is held to 0.1 dB.
     - Four-channel version, not built yet. Listed in signoff/pending.
   * - 37
     - A chopped NEF of 3.0 lies under this channel's white-noise floor
       of about 3.3.
     - medium
     - Chopped NEF budgeted at 3.5, with at most 0.5 uA added.
     - Chopped mode, not built yet. Listed in signoff/pending.
   * - 38
     - Chopping ahead of Cin drops the input impedance to 0.25 to
       1 Mohm.
     - high
     - Cin stays unchopped, and the chopper sits inside the OTA.
     - Chopped mode, not built yet. Listed in signoff/pending.
   * - 39
     - A small servo capacitor cannot cancel a 50 mV electrode offset
       within the swing at 1.62 V.
     - high
     - No servo, because Cin blocks the offset.
     - Chopped mode, not built yet. Listed in signoff/pending.
   * - 40
     - The chopped offset reaches out as a triangle of tens of
       millivolts.
     - high
     - A ripple-reduction loop whose range covers three sigma of the
       first stage's offset.
     - Chopped mode, not built yet. Listed in signoff/pending.
   * - 41
     - A chopper on out kicks it by about 70 mV at every edge.
     - medium
     - No chopper on out.
     - Chopped mode, not built yet. Listed in signoff/pending.
   * - 42
     - XSPICE bridges would drive the chopper gates to 1.0 V and stand
       as ideal sources between logic and switches.
     - medium
     - The clock logic runs as the kit's standard cells at transistor
       level in the channel's runs.
     - Chopped mode, not built yet. Listed in signoff/pending.
   * - 43
     - A start-up bench that begins with vp and vn at vcm, because only
       vdd ramps and the DC solution charges them, passes with a settle
       boost far too weak.
     - medium
     - The startup bench starts every node and capacitor at 0 V and
       ramps vdd, vcm and iref together.
     - startup bench rows ``startup_settle``, ``startup_out_error`` and
       ``startup_vp_error`` at every corner.
   * - 44
     - Electrodes rising with vcm leave vp over 5 mV above vcm at the
       0.25 s release (tt, ss_cold, ss_hot).
     - medium
     - Documents state electrodes at 0 V; such systems hold settle
       longer.
     - None; the startup bench holds the electrodes at 0 V.
