===================================
rouse-afe design review of the plan
===================================

1. Method
=========

The plan was reviewed by reading it against the specification, for
ordinary operation, limits and mode changes, and the budgets. Each
failing case was worked by hand from the kit's model cards and test
data. None was simulated during the review. The tests that each case
needs are run by the benches named in the last column.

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
     - gmin and abstol of 1e-18 in the sign-off options. A bench whose
       log shows the fallback prints no figure.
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
     - A start-up bench that begins with vp and vn at vcm, because only
       vdd ramps and the DC solution charges them, passes with a settle
       boost far too weak.
     - medium
     - The startup bench starts every node and capacitor at 0 V and
       ramps vdd, vcm and iref together.
     - startup bench rows ``startup_settle``, ``startup_out_error`` and
       ``startup_vp_error`` at every corner.
