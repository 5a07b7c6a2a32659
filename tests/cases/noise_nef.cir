electrode and amplifier noise into a flat gain of 100 at 70 C
* ------------------------------------------------------------------
* noise_nef.cir -- NEF of a resistor amplifier, noise contract
* ------------------------------------------------------------------

* The amplifier's noise is that of ramp, 40 kohm, and the supply draws
* 6 uA, so NEF is sqrt(2 I R / (pi UT)) at 70 C.
.temp 70

vep  ep  0 dc 0 ac 0.5
ven  en  0 dc 0 ac 0.5 180
rep  ep  inp 10k
ren  en  inn 10k
ramp amp 0   40k

Bout out 0 v = 100 * (v(inp) - v(inn) + v(amp))

vsup vdd 0 1.8
rsup vdd 0 300k noisy=0

.control
alter vep ac = 1
alter ven ac = 0
noise v(out) vep dec 20 0.4 1.25k 1
setplot noise1
write noise.raw onoise_spectrum onoise_rep onoise_ren
alter vep ac = 0.5
alter ven ac = 0.5
ac dec 20 10 100
write gain.raw v(out) v(ep) v(en)
op
let celsius = $temp
write supply.raw i(vsup) celsius
.endc
.end
