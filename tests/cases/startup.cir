first-order recovery onto vcm after release at 1 ms
* ------------------------------------------------------------------
* startup.cir -- RC settling onto vcm, startup contract
* ------------------------------------------------------------------

* out is held at 0 until 1 ms, then a 1 us ramp to vcm drives
* an RC of 100 us
Vcm vcm 0   dc 0.9
Vvp vp  vcm dc 1m
Vvn vn  vcm dc -1m
Vdr drv 0   pwl(0 0 1m 0 1.001m 0.9)
Rst drv out 100k
Cst out 0   1n

.control
tran 1u 3m 0 1u
write startup.raw v(out) v(vcm) v(vp) v(vn)
.endc
.end
