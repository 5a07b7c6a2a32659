* core_ac.sp -- drawn core alone, loop closed at out
* ------------------------------------------------------------------

.include spice/afe_core.spice

* ------------------------------------------------------------------
* Supplies and bias currents
* ------------------------------------------------------------------
* The two bias currents stand in for afe_bias's Wilson outputs, which
* sink them from the consumers' reference diodes.
vsup    vdd     0       {vdd}
vcm     vcm     0       0.5
vset    settle  0       0
iota    ib_ota  0       0.12u
ipr     ib_pr   0       20n

* ------------------------------------------------------------------
* Electrodes, 10 kohm each, differential drive
* ------------------------------------------------------------------
vep     ep      0       dc 0  ac 0.5
ven     en      0       dc 0  ac 0.5 180
rep     ep      inp     10k
ren     en      inn     10k

* ------------------------------------------------------------------
* Core, second stage driving out and the 5 pF load
* ------------------------------------------------------------------
xdut    vdd 0 inp inn vcm settle out out ib_ota ib_pr   afe_core
cload   out     0       5p

* ------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------
.control
save v(out) v(ep) v(en)
ac dec 20 10m 1meg
write ac.raw v(out) v(ep) v(en)
.endc
.end
