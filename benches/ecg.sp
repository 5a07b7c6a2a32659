* ecg.sp -- channel, slice of the synthetic ECG record
* ------------------------------------------------------------------
* electrodes.inc (vep, ven), settle.inc (vset) and record.inc (.tran)
* are written for each run.

.include spice/afe_channel.spice

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vsup    vdd     0       {vdd}
vcm     vcm     0       0.5
iref    vdd     iref    100n
.include settle.inc

* ------------------------------------------------------------------
* Electrodes, 10 kohm each
* ------------------------------------------------------------------
.include electrodes.inc
rep     ep      inp     10k
ren     en      inn     10k

* ------------------------------------------------------------------
* Channel and ADC sampling load
* ------------------------------------------------------------------
xdut    vdd 0 inp inn vcm iref settle out   afe_channel
cload   out     0       5p

.include record.inc
.control
run
write ecg.raw v(out) v(ep) v(en) v(settle)
.endc
.end
