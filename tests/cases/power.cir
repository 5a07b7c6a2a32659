1.8 V supply with a stepped and rippled load
* ------------------------------------------------------------------
* power.cir -- supply load of 100 uA after 3 ms, power contract
* ------------------------------------------------------------------

Vsup vdd 0 dc 1.8

* 100 uA steady, 200 uA extra until 3 ms, 50 uA ripple of zero mean
Rld  vdd 0 18k
Istp vdd 0 pwl(0 200u 3m 200u 3.01m 0)
Irip vdd 0 sin(0 50u 1k)

.control
tran 10u 10m
write power.raw v(vdd) i(vsup)
.endc
.end
