differential gain of 100 and supply feed-through with a 100 Hz high-pass
* ------------------------------------------------------------------
* psrr.cir -- differential and supply transfer, psrr contract
* ------------------------------------------------------------------

.param twopi = 6.283185307179586

Vep ep  0 dc 0.9 ac  0.5
Ven en  0 dc 0.9 ac -0.5
Vdd vdd 0 dc 1.8 ac  0

* out = 100 (ep - en) + 0.01 vdd high-passed at 100 Hz
Edm dm  0   ep en 100
Csu vdd sup 1u
Rsu sup 0   {1/(twopi*100*1u)}
Esu out dm  sup 0 0.01

.control
ac dec 7 1 100k
write psrr_dm.raw v(out) v(ep) v(en)
alter @vep[acmag] = 0
alter @ven[acmag] = 0
alter @vdd[acmag] = 1
ac dec 7 1 100k
write psrr_sup.raw v(out) v(vdd)
.endc
.end
