sine with 1 % second and 0.5 % third harmonic
* ------------------------------------------------------------------
* sine_harmonics.cir -- known distortion, thd contract
* ------------------------------------------------------------------

* fundamental, second and third harmonic in series
Vh1 out n1  sin(0.9 1     10)
Vh2 n1  n2  sin(0   0.01  20)
Vh3 n2  0   sin(0   0.005 30)
Rld out 0   100k
Vcm vcm 0   dc 0.85

.control
tran 0.5m 0.5
write thd.raw v(out) v(vcm)
.endc
.end
