sine on a slow ramp, drift of the mean
* ------------------------------------------------------------------
* sine_ramp.cir -- known drift, thd drift contract
* ------------------------------------------------------------------

* fundamental and second harmonic on a 0.1 V/s ramp
Vh1 out n1  sin(0.9 1     10)
Vh2 n1  n2  sin(0   0.01  20)
Vrm n2  0   pwl(0 0 0.5 0.05)
Rld out 0   100k
Vcm vcm 0   dc 0.85

.control
tran 0.5m 0.5
write thd.raw v(out) v(vcm)
.endc
.end
