* pr_element.sp -- afe_pr element conductance, I_sat and replica current
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------
vsup  vdd   0    {vdd}
vcm   vcm   0    0.5
vset  settle 0   0
iref  ib    0    20n
vp    vp    0    0.5
vn    vn    0    0.5
vout  out   0    0.5
xdut  vdd 0 vcm settle vp vn out ib afe_pr

* one replica unit outside the cell, held at the replica's bias, for its drain leakage
vunit unit  0    0.6
xunit unit unit vcm vcm sky130_fd_pr__nfet_01v8 L=2 W=1 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
.control
dc vout 0.499 0.501 0.001
let gt = deriv(i(vn))
let rt = 1/gt[1]
let r_gohm = rt/1e9
let fhp_hz = 1/(2*3.14159265*rt*1p)
echo "r_element_gohm = $&r_gohm"
echo "fhp_cf_hz = $&fhp_hz"

dc vout 0.25 0.75 0.25
let isat_pos = abs(i(vn)[2])*1e15
let isat_neg = abs(i(vn)[0])*1e15
echo "isat_pos_fa = $&isat_pos"
echo "isat_neg_fa = $&isat_neg"

op
let irep_v = @m.xdut.xmsv2.msky130_fd_pr__pfet_01v8[id]*1e12
let irep_o = @m.xdut.xmso2.msky130_fd_pr__pfet_01v8[id]*1e12
let vgs_mv = (v(xdut.gv)-v(vcm))*1000
let vgv = v(xdut.gv)
echo "irep_vcm_pa = $&irep_v"
echo "irep_out_pa = $&irep_o"
echo "vgs_rep_mv = $&vgs_mv"
alter vunit dc = vgv
op
* units in MRV of afe_pr
let replica_units = 88
let irep_again = @m.xdut.xmsv2.msky130_fd_pr__pfet_01v8[id]
let leak_pct = abs(@m.xunit.msky130_fd_pr__nfet_01v8[ibd]*replica_units/irep_again)*100
echo "replica_leak_pct = $&leak_pct"
.endc
.end
