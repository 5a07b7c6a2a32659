* power.sp -- supply power at rest
* ------------------------------------------------------------------

.include spice/afe_channel.spice

* ------------------------------------------------------------------
* Record length, in time constants of the loop at 16 kHz
* ------------------------------------------------------------------
.param tloop   = 10u
.param tstop   = {2000*tloop}

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vsup    vdd     0       {vdd}
vcm     vcm     0       0.5
vref    vddref  0       {vdd}
iref    vddref  iref    100n                 $ own source, so vsup carries the channel alone
vset    settle  0       0

* ------------------------------------------------------------------
* Electrodes, 10 kohm each, differential sine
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
.tran {tloop} {tstop} 0 {tloop}

.control
save v(vdd) i(vsup)
run
write power.raw v(vdd) i(vsup)
.endc
.end
