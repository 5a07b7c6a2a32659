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
