* startup.sp -- cold power-up with settle raised, then released
* ------------------------------------------------------------------

.include spice/afe_channel.spice

* ------------------------------------------------------------------
* Power-up sequence
* ------------------------------------------------------------------
* Every node and capacitor starts at 0 V (uic), so vp and vn begin
* discharged, as in a real power-up, and not at the operating point.
* settle falls at trelease, about twice the slowest corner's settling
* of vp to 5 mV (0.13 s). The record then runs long enough for the
* boost's release to finish and out to return.
.param tramp    = 100u                   $ supply and reference ramp
.param trelease = 0.25                   $ settle falls
.param tafter   = 50m                    $ record kept after the release
.param tedge    = 1u
.param tstop    = {trelease+tafter}
.param tmax     = 100u
.param boost    = 1                      $ 0 holds settle low

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vsup    vdd     0       pwl(0 0 {tramp} {vdd})
vcm     vcm     0       pwl(0 0 {tramp} 0.5)
iref    vdd     iref    pwl(0 0 {tramp} 100n)
vset    settle  0       pwl(0 0 {tramp} {boost*vdd} {trelease} {boost*vdd} {trelease+tedge} 0)

* ------------------------------------------------------------------
* Electrodes at rest, 10 kohm each
* ------------------------------------------------------------------
vep     ep      0       0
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
.tran {tmax} {tstop} 0 {tmax} uic

.control
save v(out) v(vcm) v(settle) v(xdut.xcore.vp) v(xdut.xcore.vn)
run
let vp = v(xdut.xcore.vp)
let vn = v(xdut.xcore.vn)
write startup.raw v(out) v(vcm) v(settle) vp vn
.endc
.end
