two-pole loop behind a frequency-dependent impedance ratio
* ------------------------------------------------------------------
* loop.cir -- injection loop gains of a known loop, loop contract
* ------------------------------------------------------------------

.param twopi = 6.283185307179586

* a = 1000 / ((1 + jf/10) (1 + jf/5k))
Vx x  0  dc 0 ac 1
R1 x  n1 1k
C1 n1 0  {1/(twopi*10*1k)}
E1 b1 0  n1 0 1
R2 b1 n2 1k
C2 n2 0  {1/(twopi*5e3*1k)}

* A driver of gain a and impedance ratio r = Zs/Zl gives tv = a + r and
* ti = (a + 1)/r, for a true loop gain of a/(1 + r).
.control
ac dec 20 0.1 10meg
let a  = 1000 * v(n2)
let r  = j(frequency) / 20e3
let tv = a + r
let ti = (a + 1) / r
write loop.raw tv ti
.endc
.end
