* ecg.sp -- channel model, synthetic ECG record through the electrodes
* ------------------------------------------------------------------
* electrodes.inc (vep, ven), settle.inc (vset) and record.inc (.tran)
* are written for each run.

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vsup    vdd     0       {vdd}
vcm     vcm     0       0.5
.include settle.inc

* ------------------------------------------------------------------
* Electrodes, 10 kohm each
* ------------------------------------------------------------------
.include electrodes.inc
rep     ep      inp     10k
ren     en      inn     10k

* ------------------------------------------------------------------
* Model and ADC sampling load
* ------------------------------------------------------------------
nafe    vdd 0 inp inn vcm settle out   afe_model
cload   out     0       5p

.include record.inc
.control
run
write ecg.raw v(out) v(ep) v(en) v(settle)
.endc
.end
