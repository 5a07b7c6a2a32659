first-order band-pass, 5 Hz to 2 kHz, gain 20
* ------------------------------------------------------------------
* bandpass_b.cir -- buffered RC-RC band-pass, ac contract
* ------------------------------------------------------------------

.param twopi = 6.283185307179586
.param gain  = 20
.param fh    = 5
.param fl    = 2000

* differential drive
Vep ep 0 dc 0 ac  0.5
Ven en 0 dc 0 ac -0.5

* high-pass, gain, low-pass
Ein  hp_in 0 ep en 1
Chp  hp_in hp  1u
Rhp  hp    0   {1/(twopi*fh*1u)}
Egn  lp_in 0 hp 0 {gain}
Rlp  lp_in out 1k
Clp  out   0   {1/(twopi*fl*1k)}

.control
ac dec 20 0.01 100k
write ac.raw v(out) v(ep) v(en)
set filetype = ascii
write ac_ascii.raw v(out) v(ep) v(en)
.endc
.end
