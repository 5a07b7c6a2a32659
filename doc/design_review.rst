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
leaf netlists. Finding 22 was met while the start-up bench was built.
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
     - pr_element ``boost_headroom_mv`` at least 150 mV (447 mV at
       ss_cold with out at 0.75 V, schematic), and the start-up rows at
       every corner. Met.
   * - 14
     - With settle high the replica's gm rises 1000 times and the loop
       of drain, follower and gate line keeps 5 to 10 deg.
     - high
     - While settle is high a transmission gate shorts each follower,
       so the boosted replica runs diode-connected, and a 0.24 pF
       capacitor on each drain sets the loop's pole with settle low.
     - replica_loop bench, both loops and settle states: no ringing.
       The gate lines undershoot once by 78 to 212 % of the step at
       the falling settle edge and recover in 1.7 to 3.8 ms, which is
       recorded and not mended (section 7 of the datasheet).
   * - 15
     - With the replica saturated the corner spreads 2.1 to 1, because R
       follows UT and the threshold difference between a short replica
       finger and a long half.
     - medium
     - Replica fingers of L 3 um in place of 2 um, which narrowed the
       schematic spread from 2.16 to 1.93, and 96 units, which centre the
       extracted corner between the skewed-passive crossings.
     - ``hp_corner`` and ``hp_corner_narrow`` at every corner,
       ``make crossings`` and ``make margin``. The corners lie inside
       0.22 to 0.54 Hz. The two skewed-passive crossings spread the
       corner 2.6 to 1, wider than the 2.45 to 1 of that window, so they
       keep about 7 % of margin at each end of 0.2 to 0.6 Hz, not 10 %.
   * - 16
     - The 3 % replica leakage budget cannot be met together with the
       length match.
     - medium
     - The budget is 7 % at 70 C, counted in the corner budget.
     - ``replica_leak`` row on pr_element at every corner (6.20 % at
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
     - The boost is 600 fingers of the reference's own unit.
     - pr_element ``boost_ratio`` at every corner, 945 to 1083
       (schematic).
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
     - A start-up bench that begins with vp and vn at vcm, because only
       vdd ramps and the DC solution charges them, passes with a settle
       boost far too weak.
     - medium
     - The startup bench starts every node and capacitor at 0 V and
       ramps vdd, vcm and iref together.
     - startup bench rows ``startup_settle``, ``startup_out_error`` and
       ``startup_vp_error`` at every corner.
