resistor noise from named blocks into a flat gain of 100
* ------------------------------------------------------------------
* noise_groups.cir -- device totals by block, noise --groups contract
* ------------------------------------------------------------------

* Every noisy part is a 10 kohm resistor, placed so that its name
* falls in one group of the noise split. Input-referred densities, in
* units of sqrt(4kT 10k): rep 1, ren 1, xm1 3, xm2 4, xm3a 2, xmfa 0.5
* and xm5 1.5, so the groups read sqrt(2), 5, 2, 0.5 and rest 1.5.
* The supply draws 6 uA.
.temp 27

.subckt leaf node
r1 node 0 10k
.ends

.subckt ota pair1 pair2 load
xm1  pair1 leaf
xm2  pair2 leaf
xm3a load  leaf
.ends

.subckt pr feedback
xmfa feedback leaf
.ends

.subckt core pair1 pair2 load feedback
xota pair1 pair2 load ota
xpr  feedback pr
.ends

.subckt buf buffer
xm5 buffer leaf
.ends

.subckt channel pair1 pair2 load feedback buffer
xcore pair1 pair2 load feedback core
xbuf  buffer buf
.ends

* ------------------------------------------------------------------
* Electrodes and channel
* ------------------------------------------------------------------
vep  ep  0 dc 0 ac 0.5
ven  en  0 dc 0 ac 0.5 180
rep  ep  inp 10k
ren  en  inn 10k
xdut pair1 pair2 load feedback buffer channel

Bout out 0 v = 100 * (v(inp) - v(inn) + 3 * v(pair1) + 4 * v(pair2)
+ + 2 * v(load) + 0.5 * v(feedback) + 1.5 * v(buffer))

vsup vdd 0 1.8
rsup vdd 0 300k noisy=0

.control
alter vep ac = 1
alter ven ac = 0
noise v(out) vep dec 20 0.4 1.25k 1
setplot noise1
write noise.raw onoise_spectrum onoise_rep onoise_ren
setplot noise2
write noise_total.raw all
alter vep ac = 0.5
alter ven ac = 0.5
ac dec 20 10 100
write gain.raw v(out) v(ep) v(en)
op
let celsius = $temp
write supply.raw i(vsup) celsius
.endc
.end
