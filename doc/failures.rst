=========================
rouse-afe design failures
=========================

Each entry is a failure met while the channel was built, with its cause
and the fix now in the design or the benches.

1. Element half with no model bin
=================================

- Failure: ngspice stopped with "could not find a valid modelname" for an
  element half of L 24 um.
- Cause: the kit's nfet_01v8 bins end at L 20.2 um.
- Fix: each half is L 20 um and each replica finger L 2 um, a length
  ratio of 10. The OTA's mirror load, which needed more length for its
  flicker noise, is five L 20 um units in series a side.

2. Element resistance half the planned value
============================================

- Failure: with the planned 74 replica units the element measured
  207 Gohm at tt and 27 C, and the corner 0.77 Hz.
- Cause: the subthreshold current for each square of nfet_01v8 is 1.67
  times higher at L 20 um than at L 2 um (reverse short-channel effect in
  the kit's cards), so the element is stronger than its geometry says.
- Fix: the replica count and the I_rep scaling were set from the
  pr_element bench. 88 units of two fingers and I_rep of 95 pA give
  488 Gohm and 0.33 Hz at tt.

3. Replica source current a quarter of the area ratio
=====================================================

- Failure: two 0.84/4 um pfet_01v8 units in series under a reference of
  200 such fingers gave 56 pA in place of 112 pA.
- Cause: the narrow output units are 2.2 times stronger a square than
  their geometry says, and the lower unit of the series pair sits with
  its source below its well, so body effect halves the pair again.
- Fix: the reference is built from fingers of the same 0.84 um width as
  the output units, and its finger count (120) was set from the
  pr_element bench. I_rep is 88.7 to 102.5 pA over the corners.

4. Transient runs that did not advance
======================================

- Failure: the power bench ran for more than ten minutes without reaching
  1 ms of simulated time.
- Cause: abstol had been lowered to 1e-18 A with gmin, because the element
  carries femtoamperes. The truncation error control then held the time
  step near its floor.
- Fix: abstol is left at its default. The ac figures are the same to
  every printed digit with abstol at 1e-18 A and at the default, and the
  gmin study (``make gmin``) holds the corner within 2 % when gmin moves
  by a decade.

5. Noise bench with no noise data
=================================

- Failure: the first noise run stopped with "no data saved for Noise
  analysis", and the next one gave an input-referred figure of 2e-12 uVrms.
- Cause: a ``save`` line placed before the noise analysis left it no
  vectors, and the gain run re-armed the reference electrode with a
  negative amplitude on top of its 180 degree phase, so the differential
  input was zero.
- Fix: the noise analysis runs before any ``save``, and the gain run sets
  both electrode amplitudes to 0.5 V with the netlist's phases.

6. Start-up figure taken before the inputs settled
==================================================

- Failure: the first start-up figure gave 0.4 ms at tt.
- Cause: out passes through vcm within a millisecond of power-up while
  vp and vn are still 0.2 V low, so a figure on out alone shows nothing
  about the settle boost.
- Fix: the figure is the time after which both out and vp stay within
  5 mV of vcm, and two more rows bound the errors of out and vp at the end
  of the record.

7. Load flicker over its budget
===============================

- Failure: the OTA block noise bench gave 3.3 uVrms from a single 250 um2,
  L 20 um mirror load, against its 0.9 uVrms budget.
- Cause: the kit's nfet_01v8 flicker coefficient at that area is higher
  than the budget assumed, and the length could not grow past 20 um.
- Fix: five L 20 um units in series a side (1250 um2), which give
  0.88 uVrms.

8. Devices of vector instances cannot be probed
===============================================

- Failure: a bench that read ``@m.xdut.xmrv[0]...`` stopped with "no such
  device".
- Cause: ngspice reads the brackets of a vector instance name as a vector
  index.
- Fix: devices that benches probe are single named instances, and the
  replica drain leakage is read from a copy of one replica unit placed in
  the pr_element bench at the replica's bias.

9. Follower in the replica loop with settle high
================================================

- Failure: with the follower kept in the loop while settle is high, the
  out-side replica drain would sit near 1.85 V at ss_cold with out at
  0.75 V, above the 1.62 V supply.
- Cause: a follower carrying 1 uA needs 0.64 to 0.69 V of VGS at ss and
  0 C, on top of the boosted replica's 0.42 V.
- Fix: while settle is high a transmission gate shorts each follower's
  gate to its source, so the boosted replica runs diode-connected and the
  boost keeps 448 mV of headroom.

10. Gate lines undershoot at the falling settle edge
====================================================

- Failure: the replica_loop bench shows each gate line dipping 78 to
  212 % of the step when settle falls, and recovering in 1.7 to 3.8 ms.
- Cause: the boosted replica, its gate still high, pulls its drain to its
  source within microseconds and cuts the follower off. The 4 nA sink
  then pulls the gate line down faster than I_rep can recharge the drain.
- Fix: none yet. The halves are off for a few milliseconds after the
  release, which the start-up rows absorb. Releasing the follower's short
  through a slow edge is the candidate.

11. Hand runs with another element resistance
=============================================

- Failure: plain ngspice runs of afe_pr gave 210 pA of I_rep and half the
  element resistance of the sign-off runs.
- Cause: signoff runs ngspice in its hsa compatibility mode, and the hand
  runs did not.
- Fix: hand runs set ``ngbehavior=hsa`` in their .spiceinit.

12. Figures lost between two operating points
=============================================

- Failure: pr_element printed no leakage figure.
- Cause: vectors made with ``let`` belong to the plot of the analysis that
  made them and are gone once a new ``op`` plot is made.
- Fix: values carried across analyses are kept in ``set`` variables.

13. Device width given as the whole W
=====================================

- Failure: the first OTA layout was millimetres tall, and LVS shorted vdd
  to vp, vn, vout and ib.
- Cause: the kit's Magic generator takes ``w`` as the width of one
  finger, and it was given the whole W.
- Fix: the layout scripts pass W/nf.

14. Magic lengths without a unit
================================

- Failure: cells landed on each other, and every box of the array came
  out at twice its size.
- Cause: Magic reads a bare number in ``move`` and ``box values`` as
  lambda, half an internal unit here, not as microns.
- Fix: every length carries an explicit ``um`` or ``i`` suffix.

15. MiM capacitor wider than the generator allows
=================================================

- Failure: the 38.6 um Miller capacitor stopped the OTA script with
  "Capacitor width must be <= 30.0".
- Cause: the kit's cap_mim_m3_1 generator clamps w and l at 30 um.
- Fix: C1 is four parallel 19.3 um pieces with joined plates, which LVS
  merges into the schematic's one device.

16. Diffusion too far from a substrate tap
==========================================

- Failure: Magic's full rules flagged LU.2 on the 20 um tall load units.
- Cause: no p-tap lay within 15 um of every n-diffusion of the load row.
- Fix: p-tap strips above and below the load row, strapped in local
  interconnect and tied to vss.

17. Input coupling in the array
===============================

- Failure: the first array routing coupled vp to vn with 870 fF.
- Cause: 0.8 um top-plate tracks only 0.4 um apart.
- Fix: 0.4 um tracks 1.2 um apart at the same row pitch, 644 fF.

18. Kit generator in batch mode
===============================

- Failure: the array script stopped with "Box tool must be present".
- Cause: the kit's generator needs a box, which a batch Magic does not
  have until one is set.
- Fix: ``box values 0 0 0 0`` before the first device.

19. Via cuts under the kit's minimum in the core's routes
=========================================================

- Failure: the first assembled core failed LVS with vcm and out open
  between the array, afe_pr and the ports.
- Cause: the via stacks of the 0.6 um routes had 0.2 um cuts, under the
  kit's minimum via sizes, so Magic made no contact.
- Fix: every cut of the core's via stacks is at least 0.32 um.

20. Channel benches on the drawn core ran fifty times slower
============================================================

- Failure: one ac run of the channel with the extracted core took 1.6
  CPU minutes, and the 30 mismatch samples 49 CPU minutes.
- Cause: Magic writes each of about 2900 transistor fingers as a BSIM4
  instance of its own.
- Fix: the channel simulates the extracted core with its parallel fingers
  joined (rouse_afe.merge), 324 devices, and signoff checks that this
  netlist matches the schematic.

21. Joined fingers moved the corner
===================================

- Failure: with the fingers joined as one wide device (W 100 um, nf 200),
  the high-pass corner at ss_cold read 0.320 Hz, against 0.429 Hz from the
  unjoined extraction. At tt the two agreed within 0.01 %.
- Cause: the kit's process corners shift an instance by its whole W, so a
  wide device with many fingers gets other corner currents than its
  fingers drawn one by one. A replica unit of W 1 um and nf 2 carries
  0.459 pA at ss_cold where its two 0.5 um fingers carry 0.407 pA.
- Fix: fingers are joined as one finger repeated with m and mult, which
  gives exactly the current of the separate fingers at every corner and
  keeps each finger's mismatch. The schematic's replica units (W 1 um,
  nf 2) then still saw the other corner shift, so schematic and
  extracted corners differed by up to 14 % at ss and ff until entry 24.

22. Array fault refused by its own build
========================================

- Failure: the planted array fault failed as "the fault's build failed,
  which is no catch".
- Cause: its build remade the joined netlist too, whose extraction runs
  the LVS match that the fault breaks.
- Fix: the array fault's build remakes only the GDS, so that LVS is the
  check that catches it.

23. Corner margin at the skewed-passive crossings
=================================================

- Failure: with 100 replica units a side, the extracted corner read
  0.205 Hz at ff_hot_passives_high and 0.536 Hz at ss_cold_passives_low,
  against the 0.22 to 0.54 Hz that leaves 10 % of margin inside the
  0.2 to 0.6 Hz window.
- Cause: the MiM capacitors' own corner moves Cf by about 12 % either way
  on top of the process and temperature spread, so the corners and
  crossings together span 2.6 to 1, wider than the window's 2.45 to 1.
- Fix: 96 units a side centre the corner between the two crossings,
  0.214 to 0.561 Hz, about 7 % inside either end. The 10 % margin at the
  crossings is not met, and I_rep alone cannot meet it.

24. Model corner off the extracted channel at ss and ff
=======================================================

- Failure: the model's high-pass corner, set from the pr_element run of
  the schematic afe_pr, missed the extracted channel's by 13 to 20 % at
  ss and ff (20.4 % at ff_cold).
- Cause: the schematic gave the repeated fingers of MREF, MSKR, MBV, MBO
  and the replica units as one instance of the whole width with nf, and
  the kit's process corners shift an instance by its whole W. The layout
  draws each finger as a device of its own.
- Fix: the schematic gives each of them as the drawn finger (W 0.84 or
  0.5 um, nf 1) repeated with mult, and the layout script reads the
  finger count as nf times mult. The GDS and its extraction are
  unchanged, and LVS still matches.

25. Model corner off the extracted channel when hot
===================================================

- Failure: after that fix the model's corner read 34 % above the
  channel's at ss_hot and 38 % at ff_hot, while the cold corners agreed
  within 1 %.
- Cause: xschem's area formula gives a single finger its own drain and
  source strips, so the 600 boost fingers on each replica drain carried
  twice the drawn diffusion. At 70 C their extra junction current into
  dv and do raised the replica's VGS by 13 mV (43.8 against 30.9 mV at
  ss_hot).
- Fix: the repeated fingers carry ad and as of W times 0.145 um and pd
  and ps of W plus 0.29 um, half a shared strip each, as drawn. The
  schematic's gate line then sits within 0.1 mV of the extracted
  channel's at ss_hot and ff_hot, and the model agrees within 1 % at
  every corner.

26. Model leaving the rail too early after an electrode step
============================================================

- Failure: on the slice around the 50 mV step, the model left the rail
  15 ms before the extracted channel, and the two outputs differed by
  842 mV at most and 94 mV rms.
- Cause: the model's vn half passed its saturation current whatever vn
  did, while the real half's gate line and body sit on vcm, so its
  current falls as vn rises above vcm. The model also left the OTA's
  input capacitance off vp, so vp jumped 49 mV where the channel's
  jumped 46 mV.
- Fix: the vn half is referred to vcm in the model, and the ota_open
  bench measures the charge into vp for a 40 mV step with the output
  railed (5.9 pF at tt). The small-signal input capacitance was not used,
  because it carries the first stage's Miller capacitance (15.5 pF at
  100 Hz), which a railed stage lacks. The model now leaves the rail
  5 ms after the channel, with 412 mV at most and 37 mV rms between them.

27. Sampling bench reading out's rest after the drivers had moved it
====================================================================

- Failure: the first run of the sampling bench at tt printed no figure.
  Every sample ended its 100 us track phase 11.9 mV above out's rest.
- Cause: the rest was read where the track gate passed 10 % of its
  swing. The pfet's gate falls one inverter earlier, and its edge
  couples into out, which carries no static load in this bench, so out
  had already moved by 12 mV.
- Fix: the rest is out's value at the start of the run, which starts at
  the operating point. The acquisition time then reads 29.8 us at tt.

28. Supply current of the noise bench not written
=================================================

- Failure: the operating point added after the noise bench's gain run
  stopped the run with "no writable vector found".
- Cause: the save list of the gain run (out, ep and en) still held, so
  the operating point kept no branch current.
- Fix: the deck saves i(vsup) before the operating point.

29. NEF above 4.5 at every corner
=================================

- Failure: the nef row reads 5.39 at tt, 5.93 at ss_cold, 4.77 at
  ss_hot, 6.04 at ff_cold and 4.87 at ff_hot (extracted core, schematic
  bias and buffer).
- Cause: the channel draws 6.1 to 6.3 uA, of which the input pair has
  3.0 uA, and flicker of the pair and the mirror load is most of the
  1.77 uVrms of amplifier noise at tt. NEF also scales as 1/T at a fixed
  noise voltage, so the cold corners are worst.
- Fix: the current budget of the OTA, bias and buffer and the longer
  pair and load of the entries below, which bring the row to 3.4 to 4.3
  over the corners.

30. Input pair at L 3 um no quieter in the channel
==================================================

- Failure: at W/L 2000 the OTA block's input noise at tt fell from
  1.66 uVrms at L 1 um to 1.44 at L 1.5 um, 1.34 at L 2 um and 1.26 at
  L 3 um (ota_noise, schematic), but the charge into vp for a 40 mV step
  rose from 6.0 to 10.6, 16.4 and 31.7 pF (ota_open).
- Cause: every OTA term reaches the input multiplied by
  (Cin + Cf + Cp)/Cin. At L 2 um the channel shows that factor at 1.18
  (pair 1.16 uVrms in noise_blocks against 0.99 in ota_noise, tt), and at
  L 3 um the gate area alone takes it to about 1.38, which cancels the
  lower flicker. L 3 um was not run in the channel.
- Fix: L 2 um and W 4000 um a device (8000 um2), the same input noise as
  L 1.5 um after the factor, with half the flicker of L 1 um.

31. Wider mirror load no quieter
================================

- Failure: with the pair at L 2 um and the load at five L 20 um units a
  side, units of W 25 and 50 um left the load's input noise at 0.905 and
  0.907 uVrms against 0.909 at W 12.5 um (ota_noise, tt). Units of
  W 6.25 um gave 0.929 uVrms and took M2's margin to 198 mV at tt.
- Cause: the wider load's flicker fell (0.68 and 0.62 uVrms against 0.75)
  but its thermal noise rose with its gm by about as much. In strong
  inversion the input-referred load flicker goes with gm^2/(W L), which
  the width alone hardly changes.
- Fix: a longer load at the same W/L (next entry).

32. Load of nine or eleven units costs the pair's margin
========================================================

- Failure: nine and eleven units of W 12.5 um a side brought the OTA
  block to 1.16 and 1.13 uVrms at tt, but lifted the mirror by 115 and
  163 mV, leaving M2 214 and 198 mV of margin at tt, and the phase margin
  at the channel's feedback factor fell to 69 and 64 deg. Nine units of
  W 22.5 um held the mirror and gave 1.18 uVrms with 70 deg, but need a
  load row 432 um wide, more than afe_pr's 416 um, which would take the
  OTA to about 0.11 mm2 at its present height. Nine units of W 17.5 and
  15 um, tried later against the cold corners' noise efficiency, cut the
  block's noise by only 5 % at ff_cold (1.16 against 1.22 uVrms), which
  leaves NEF near 4.1 there, and took M1 to 210 and 176 mV at ss_hot.
  These ran the ota_noise and ota_open decks on an edited copy of the
  OTA's netlist.
- Cause: a lower W/L raises the load's VGS one for one in the pair's
  headroom, and the load's gate capacitance on the mirror node brings
  its pole-zero pair towards the loop's crossover.
- Fix: seven units of W 17.5 um a side (L 140 um, W/L 0.125 as before).
  The mirror stays at 0.855 V at tt, the OTA block gives 1.23 uVrms and
  the load 0.85 uVrms in the channel (0.92 before), and the pair keeps
  258 mV at ss_hot (op, schematic).

33. Second stage at the load's density sat high
===============================================

- Failure: M6 sized for 0.48 uA at the load's current density (W 0.8 um,
  L 20 um) left stage1 29 mV above the mirror at tt and 41 mV at ss_hot,
  so M2 kept 221 mV of margin at ss_hot against 262 mV for M1.
- Cause: at 0.8 um the narrow-width effect of nfet_01v8 raises its
  threshold, so M6 is weaker than its W/L says.
- Fix: W 0.95 um, set in ota_open. stage1 now sits within 23 mV of the
  mirror at every corner (3 mV at tt), and the OTA's offset in ota_open
  is 4 to 50 uV.

34. Noise efficiency above 4.0 at the cold corners
==================================================

- Failure: with 4.54 to 4.68 uA of supply current the in-band NEF
  (0.5 Hz to 1 kHz, electrodes removed) is 3.87 at tt, 3.44 at ss_hot
  and 3.60 at ff_hot, but 4.12 at ss_cold and 4.31 at ff_cold (noise
  bench on the extracted core, electrode share from noise_blocks).
- Cause: NEF is normalised by UT times 4kT, which goes with the square
  of the absolute temperature and is 37 % lower at 0 C than at 70 C,
  while the pair's and load's flicker, about half of the amplifier's
  noise power at tt, does not fall with temperature.
- Fix: none within the OTA's 0.08 mm2. Every corner is under 4.5. A
  further cut needs less flicker at the same gate capacitance on vp and
  vn, which the chopped mode is planned for.

35. Follower short opened while the boost still runs
====================================================

- Failure: with the boost gate released through one unit of the
  reference mirror (0.17 nA) and the follower short still opened by
  settle, the gate lines showed no undershoot at any corner, but a
  replica_loop run at tt with 0.5 us steps showed the replica drain
  ringing for about 30 us after the release (0.87 V up to 1.34 V, then
  swings of 10 to 20 mV with a 6 us period) and gv rising 9 mV against
  its fall. The bench's own 5 us steps hide the ringing.
- Cause: the short opens while the boost still carries tens of nA, and
  the 4 nA follower against the boosted replica leaves 12 to 22 deg of
  phase margin from 10 to 100 nA of boost (loop gain by current and
  voltage injection at the replica gates, boost as an ideal current,
  schematic, every corner). That study ran on a copy of afe_pr whose
  replica gates were brought out to a break point, and it is not kept
  in the project, because the cell has no such point.
- Fix: the bridge capacitors of the next entries.

36. Drain capacitor moved across the follower
=============================================

- Failure: with CDV and CDO moved from vcm and out to the gate lines, so
  that 0.24 pF bridged each follower and none held the drain, the I_rep
  step with settle low overshot 15 to 35 % on gv loaded by 1 pF more,
  and the loop kept 15 to 23 deg of phase margin with 0.3 to 3 nA of
  boost (tt).
- Cause: with no capacitance from the drain to a driven node the
  crossover rose to the follower's pole at low currents, and 0.24 pF was
  small against the 1 to 2 pF of the gate line.
- Fix: CDV and CDO stay, and a 1 pF capacitor (CCV, CCO) bridges each
  follower from the drain to its gate line. In the same study on a
  copy of the cell the loop kept at least 57 deg of phase margin at
  every boost current, and 44 deg with gv loaded by 1 pF more (ff_cold,
  3 nA of boost). The project's replica_loop bench shows the release
  without undershoot at every corner with both loads, but with its 5 us
  steps it does not show the margin itself.

37. Follower sink mirrored from the boost
=========================================

- Failure: an extra follower sink of 0.3 or 1 times the boost current,
  tried in the same phase-margin study at tt, raised the margin at 3 nA
  of boost by at most 3 deg and lowered it at 100 nA, from 17 to 11 deg
  with gv loaded by 1 pF more.
- Cause: at tens of nA the follower leaves weak inversion, so its
  transconductance grows more slowly than the boosted replica's, and the
  gate line's pole stays below the loop's crossover.
- Fix: none. The bridge capacitors are used instead.

38. Bridge capacitor joined to its neighbour's bottom plate
===========================================================

- Failure: the first layout with CCV and CCO in a second column beside
  the drain capacitors failed LVS with do joined to out.
- Cause: the metal4 strap to the top plate of CCO crossed CDO, whose
  bottom plate reaches metal4 along the cell's right-hand edge.
- Fix: the four capacitors stand in one column, each strapped at the
  height of one row body, its top plate from a trunk left of its bottom
  plate's.

39. Corner near the low end at the passives-high crossing
=========================================================

- Failure: after the smaller boost and the longer steering switches,
  the extracted corner read 0.207 Hz at ff_hot_passives_high against
  0.561 Hz at ss_cold_passives_low, 3.4 % inside the low end of the
  0.2 to 0.6 Hz window. ss_hot fell from 0.321 to 0.291 Hz and ff_hot
  from 0.270 to 0.260 Hz.
- Cause: the leakage of the 600 boost units into each replica drain
  (12 to 13 % of I_rep at 70 C) had offset the replica's own (6 %, of the
  other sign). With 2 % left the net leakage is -3.6 % of I_rep, and the
  steering switches' 7 % came back only at ff_hot.
- Fix: 94 replica units a side in place of 96 raise every corner by
  about 2 %, to 0.212 to 0.567 Hz over the corners and crossings, 5.8 %
  and 5.5 % inside either end. The spread of 2.68 to 1 leaves no more
  than 5.8 % at each end, so the budget's 10 % is not met.

40. Channel operating point on true gmin stepping
=================================================

- Failure: with the boost gate pulled up only through one unit of the
  reference mirror, the ac bench of the extracted channel found its
  operating point only after "Dynamic gmin stepping failed" and true
  gmin stepping at ss_cold, ss_hot, ff_cold and ff_hot, so the model
  bench refused its channel run there. Its corner also moved by up to
  0.9 % against the run that converged directly.
- Cause: the channel's operating point needs dynamic gmin stepping at
  every corner, even as first built, and a boost gate held only by a
  0.17 nA device let the iterations turn the boost fully on. Making the
  pull-up stronger, swapping the switch and limiter, or adding a hold
  switch driven from a slow ramp each moved the failures to other
  corners.
- Fix: a clamp (MBK and the diode MBD, W 1 um, L 4 um) holds the boost
  gate within a PMOS threshold of vdd while settle is low. It carries at
  most about 0.2 nA at the start of the release. Every corner and three
  of the four crossings then converge by dynamic gmin stepping. The ss_cold
  crossing at 1.98 V still takes true gmin stepping, which the ac bench
  accepts.

41. Planted I_rep fault gave the model no value at ff_cold
==========================================================

- Failure: under the planted irep_ratio fault the model bench exited
  at ff_cold, so the fault run counted no figure there and its entry
  failed the sign-off.
- Cause: with ten times I_rep the channel's operating point needs true
  gmin stepping at ff_cold. The model's log check took the warning
  "Dynamic gmin stepping failed" as a failed run, although ngspice went
  on to complete true gmin stepping, which the benches' own post check
  accepts.
- Fix: the log check passes a stepping fallback that ngspice reports as
  completed, and still fails one whose last method fails, with tests on
  both logs.

42. Common-mode rejection lost in the longer pair's wiring
==========================================================

- Failure: over 30 mismatch samples at tt the common-mode rejection at
  50 Hz fell from 70.4 to 81.1 dB to 62.5 to 65.4 dB (``make
  integrator``, extracted core). Without mismatch it is 63.6 dB on the
  extracted core and 84.5 dB on the schematic (cmrr bench, tt), and
  63.7 dB with the new OTA alone against 71.4 dB with the new afe_pr
  alone.
- Cause: a common-mode input reaches out through Cf as the difference
  of the capacitance that vp and vn see to quiet nodes. In the drawn
  OTA, vn couples 126 fF to stage1 and vp 71 fF to the mirror, beside
  357 fF each to their own pair drains, and vp couples 58 fF more to the
  tail (extracted core). That leaves about 60 fF of imbalance, against
  about 27 fF in the first drawing.
- Fix: none yet. The compact core redraws the OTA's gate routes, which
  must then give vp and vn equal capacitance to stage1, the mirror and
  the tail. No row holds this figure, and the gap stands in
  signoff/pending.
