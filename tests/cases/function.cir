ideal gain of 100 on a 10 Hz differential sine
* ------------------------------------------------------------------
* function.cir -- differential sine through a gain of 100
* ------------------------------------------------------------------

Vep ep  0   sin(0.9  2.5m 10)
Ven en  0   sin(0.9 -2.5m 10)
Egn amp 0   ep en 100
Vh2 out amp sin(0.9 20m 20)
Rld out 0   100k

.control
tran 0.5m 0.6
write function.raw v(out) v(ep) v(en)
.endc
.end
