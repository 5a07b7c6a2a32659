* noise.sp -- input-referred noise, 0.5 Hz to 1 kHz
* ------------------------------------------------------------------

.include spice/afe_channel.spice

* ------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------
vsup    vdd     0       {vdd}
vcm     vcm     0       0.5
vref    vddref  0       {vdd}
iref    vddref  iref    100n                 $ own source, so vsup carries the channel alone
vset    settle  0       0

* ------------------------------------------------------------------
* Electrodes, 10 kohm each, differential drive for the gain run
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
* One point a summary keeps each device's density in noise1, which
* the electrodes' share of the NEF needs.
alter vep ac = 1
alter ven ac = 0
noise v(out) vep dec 20 0.4 1.25k 1
setplot noise1
write noise.raw onoise_spectrum onoise_rep onoise_ren
setplot noise2
write noise_total.raw all
alter vep ac = 0.5
alter ven ac = 0.5
save v(out) v(ep) v(en)
ac dec 20 10 100
write gain.raw v(out) v(ep) v(en)

* The supply current comes last, so its operating point leaves the
* noise run's own untouched.
save i(vsup)
op
let celsius = $temp
write supply.raw i(vsup) celsius
.endc
.end
