* psrr.sp -- supply rejection at 100 Hz, input-referred
* ------------------------------------------------------------------

.include spice/afe_channel.spice

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vsup    vdd     0       {vdd}
vcm     vcm     0       0.5
iref    vdd     iref    100n
vset    settle  0       0

* ------------------------------------------------------------------
* Electrodes, 10 kohm each, differential drive
* ------------------------------------------------------------------
vep     ep      0       dc 0  ac 0.5
ven     en      0       dc 0  ac 0.5 180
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
.control
save v(out) v(ep) v(en) v(vdd)
ac dec 10 10 1k
write psrr_dm.raw v(out) v(ep) v(en)
alter vep ac = 0
alter ven ac = 0
alter vsup ac = 1
ac dec 10 10 1k
write psrr_sup.raw v(out) v(vdd)
.endc
.end
