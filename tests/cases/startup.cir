first-order recovery onto vcm, then a settle release with two kicks
* ------------------------------------------------------------------
* startup.cir -- RC settling onto vcm, startup contract
* ------------------------------------------------------------------

* out is held at 0 until 1 ms, then a 1 us ramp to vcm drives an RC
* of 100 us. settle falls at 3 ms. Out then steps +3 mV for 0.3 ms
* inside the first ms, and -0.4 mV from 4.5 to 5 ms.
Vcm  vcm    0    dc 0.9
Vvp  vp     vcm  dc 1m
Vvn  vn     vcm  dc -1m
Vdr  drv    0    pwl(0 0 1m 0 1.001m 0.9)
Rst  drv    rc   100k
Cst  rc     0    1n
Vkk  out    rc   pwl(0 0 3.0002m 0 3.0003m 3m 3.3m 3m 3.3001m 0
+                    4.5m 0 4.5001m -0.4m 5m -0.4m 5.0001m 0)
Vst  settle 0    pwl(0 0 10u 1.8 3m 1.8 3.001m 0)

.control
tran 1u 6m 0 1u
write startup.raw v(out) v(vcm) v(settle) v(vp) v(vn)
.endc
.end
