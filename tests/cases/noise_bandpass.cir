resistor noise through a first-order band-pass
* ------------------------------------------------------------------
* noise_bandpass.cir -- 10 kohm source noise, noise contract
* ------------------------------------------------------------------

.param twopi = 6.283185307179586
.param gain  = 100
.param fh    = 1
.param fl    = 200

* Only the source resistor is noisy, so the output density is
* sqrt(4kTR) times |H| of the filter.
Vin  in 0 dc 0 ac 1
Rsrc in ep 10k
Ven  en 0 dc 0

Ein  hp_in 0 ep en 1
Chp  hp_in hp  1u
Rhp  hp    0   {1/(twopi*fh*1u)} noisy=0
Egn  lp_in 0 hp 0 {gain}
Rlp  lp_in out 1k noisy=0
Clp  out   0   {1/(twopi*fl*1k)}

.control
ac dec 20 0.01 100k
write gain.raw v(out) v(ep) v(en)
noise v(out) Vin dec 20 0.1 10k
setplot previous
write noise.raw frequency onoise_spectrum inoise_spectrum
.endc
.end
