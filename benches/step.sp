* step.sp -- recovery from a 50 mV electrode step
* ------------------------------------------------------------------

.include spice/afe_channel.spice

* ------------------------------------------------------------------
* Step and settle timing
* ------------------------------------------------------------------
* The run starts at the settled operating point. The signal electrode
* steps by 50 mV at tstep0, and settle is raised with it for 0.5 s
* unless boost is 0.
.param tstep0  = 0.1
.param vstep   = 50m
.param tedge   = 1u
.param tboost  = 0.5
.param boost   = 1
.param tstop   = 3.0
.param tmax    = 1m

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vsup    vdd     0       {vdd}
vcm     vcm     0       0.5
iref    vdd     iref    100n
vset    settle  0       pwl(0 0 {tstep0} 0 {tstep0+tedge} {boost*vdd} {tstep0+tboost} {boost*vdd} {tstep0+tboost+tedge} 0)

* ------------------------------------------------------------------
* Electrodes, 10 kohm each, step on the signal electrode
* ------------------------------------------------------------------
vep     ep      0       pwl(0 0 {tstep0} 0 {tstep0+tedge} {vstep})
ven     en      0       0
rep     ep      inp     10k
ren     en      inn     10k

* ------------------------------------------------------------------
* Channel and ADC sampling load
* ------------------------------------------------------------------
xdut    vdd 0 inp inn vcm iref settle out   afe_channel
cload   out     0       5p

* ------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------
.tran {tmax} {tstop} 0 {tmax}

.control
save v(out) v(vcm) v(xdut.xcore.vp) v(xdut.xcore.vn)
run
let vp = v(xdut.xcore.vp)
let vn = v(xdut.xcore.vn)
write step.raw v(out) v(vcm) vp vn
.endc
.end
