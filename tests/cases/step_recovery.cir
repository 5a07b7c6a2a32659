first-order recovery onto vcm after a step at 100 ms
* ------------------------------------------------------------------
* step_recovery.cir -- 5 ms recovery from a -0.3 V kick, step contract
* ------------------------------------------------------------------

* The source falls by 0.3 V over 1 us at 100 ms, and the coupling
* capacitor's charge leaks back onto vcm through 5 kohm (tau = 5 ms).
Vcm vcm 0  dc 0.5
Vin in  0  pwl(0 0 100m 0 100.001m -0.3)
Cc  in  out 1u
Rr  out vcm 5k

.control
tran 20u 200m 0 20u
write step.raw v(out) v(vcm)
.endc
.end
