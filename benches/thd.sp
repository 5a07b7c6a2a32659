* thd.sp -- THD of a 5 mVpp 10 Hz input
* ------------------------------------------------------------------

.include spice/afe_channel.spice

* ------------------------------------------------------------------
* Stimulus, in cycles of the test tone
* ------------------------------------------------------------------
.param fsig    = 10
.param vpp     = 5m
.param warm    = 100                     $ cycles before the kept ones
.param cycles  = 4                       $ cycles kept for the fit
.param tstop   = {(warm+cycles)/fsig}
.param tstep   = {1/(fsig*400)}

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vsup    vdd     0       {vdd}
vcm     vcm     0       0.5
iref    vdd     iref    100n
vset    settle  0       0

* ------------------------------------------------------------------
* Electrodes, 10 kohm each, differential sine
* ------------------------------------------------------------------
vep     ep      0       sin(0 {vpp/4} {fsig})
ven     en      0       sin(0 {-vpp/4} {fsig})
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
.tran {tstep} {tstop} 0 {tstep}

.control
save v(out) v(vcm)
run
write thd.raw v(out) v(vcm)
.endc
.end
