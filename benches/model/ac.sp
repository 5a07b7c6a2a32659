* ac.sp -- channel model, mid-band gain and both corners
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vsup    vdd     0       {vdd}
vcm     vcm     0       0.5
vset    settle  0       0

* ------------------------------------------------------------------
* Electrodes, 10 kohm each, differential drive
* ------------------------------------------------------------------
vep     ep      0       dc 0  ac 0.5
ven     en      0       dc 0  ac 0.5 180
rep     ep      inp     10k
ren     en      inn     10k

* ------------------------------------------------------------------
* Model and ADC sampling load
* ------------------------------------------------------------------
nafe    vdd 0 inp inn vcm settle out   afe_model
cload   out     0       5p

.control
op
ac dec 20 10m 1meg
write ac.raw v(out) v(ep) v(en)

* output noise, electrodes included, referred later over the 40 Hz gain
noise v(out) vep dec 100 0.4 1.25k
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
