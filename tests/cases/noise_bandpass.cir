electrode and amplifier noise through a first-order band-pass
* ------------------------------------------------------------------
* noise_bandpass.cir -- 10 kohm resistor noise, noise contract
* ------------------------------------------------------------------

.temp 27

.param twopi = 6.283185307179586
.param gain  = 100
.param fh    = 1
.param fl    = 200

* The electrodes rep and ren and the amplifier's ramp are the only
* noisy parts, each 10 kohm, so the output density is sqrt(3 4kT 10k)
* times |H| of the filter. The supply draws 6 uA.
Vin  in  0  dc 0 ac 1
rep  in  ep 10k
Vref enx 0  dc 0
ren  enx en 10k
ramp amp 0  10k

Ein  hp_in sum ep en 1
Eamp sum   0   amp 0 1
Chp  hp_in hp  1u
Rhp  hp    0   {1/(twopi*fh*1u)} noisy=0
Egn  lp_in 0 hp 0 {gain}
Rlp  lp_in out 1k noisy=0
Clp  out   0   {1/(twopi*fl*1k)}

vsup vdd 0 1.8
rsup vdd 0 300k noisy=0

.control
ac dec 20 0.01 100k
write gain.raw v(out) v(ep) v(en)
noise v(out) Vin dec 20 0.1 10k 1
setplot previous
write noise.raw frequency onoise_spectrum inoise_spectrum onoise_rep onoise_ren
op
let celsius = $temp
write supply.raw i(vsup) celsius
.endc
.end
