* ac.sp -- channel mid-band gain and both corners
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
op
let out_dc_mv = (v(out)-v(vcm))*1000
echo "out_offset_mv = $&out_dc_mv"
save v(out) v(ep) v(en)
ac dec 20 10m 1meg
write ac.raw v(out) v(ep) v(en)
.endc
.end
