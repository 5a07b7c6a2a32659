first-order band-pass beside a node that has no operating point
* ------------------------------------------------------------------
* op_fallback.cir -- transient operating point, refused by every post
* ------------------------------------------------------------------

.param twopi = 6.283185307179586
.param gain  = 100
.param fh    = 1
.param fl    = 200

* A current into a capacitor with no DC path has no operating point,
* so ngspice ends its search with a transient one.
I1   float 0 dc 1u
C1   float 0 1n

* differential drive
Vep  ep 0 dc 0 ac  0.5
Ven  en 0 dc 0 ac -0.5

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
.endc
.end
