* zin.sp -- input impedance of both pins at 10 Hz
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
* Electrodes, 10 kohm each, pin currents sensed
* ------------------------------------------------------------------
vep     ep      0       dc 0  ac 1
ven     en      0       dc 0  ac 0
rep     ep      sp      10k
ren     en      sn      10k
vip     sp      inp     0
vin     sn      inn     0

* ------------------------------------------------------------------
* Channel and ADC sampling load
* ------------------------------------------------------------------
xdut    vdd 0 inp inn vcm iref settle out   afe_channel
cload   out     0       5p

* ------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------
.control
save v(inp) v(inn) i(vip) i(vin)

* inp driven, inn on its electrode
ac lin 1 10 10
let vp1 = v(inp)
let vn1 = v(inn)
let ip1 = i(vip)
let in1 = i(vin)
let zin_inp_mohm = mag(vp1/ip1)/1e6
echo "zin_inp_mohm  = $&zin_inp_mohm"

* inn driven, inp on its electrode
alter vep ac = 0
alter ven ac = 1
ac lin 1 10 10
let vp2 = v(inp)
let vn2 = v(inn)
let ip2 = i(vip)
let in2 = i(vin)
let zin_inn_mohm = mag(vn2/in2)/1e6
echo "zin_inn_mohm  = $&zin_inn_mohm"

* The two runs give the pins' impedance matrix, and the differential
* impedance is the one for equal and opposite pin currents, as a
* floating source across the electrodes sees it.
let det = ac1.ip1*in2 - ip2*ac1.in1
let z11 = (ac1.vp1*in2 - vp2*ac1.in1)/det
let z12 = (vp2*ac1.ip1 - ac1.vp1*ip2)/det
let z21 = (ac1.vn1*in2 - vn2*ac1.in1)/det
let z22 = (vn2*ac1.ip1 - ac1.vn1*ip2)/det
let zin_diff_mohm = mag(z11 - z12 - z21 + z22)/1e6
echo "zin_diff_mohm = $&zin_diff_mohm"
.endc
.end
