* pr_element.sp -- afe_pr element, replica loops and settle boost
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
vunit unit  0    0.9
vugate ugate 0   0.5
xunit unit ugate vcm vcm sky130_fd_pr__nfet_01v8 L=3 W=1 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16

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

* replica loops at rest, settle low
op
let irep_v = @m.xdut.xmsv2.msky130_fd_pr__pfet_01v8[id]
let irep_o = @m.xdut.xmso2.msky130_fd_pr__pfet_01v8[id]
let irep_v_pa = irep_v*1e12
let irep_o_pa = irep_o*1e12
let vgs_v = (v(xdut.gv)-v(vcm))*1000
let vgs_o = (v(xdut.go)-v(out))*1000
let vds_v = (v(xdut.dv)-v(vcm))*1000
let vds_o = (v(xdut.do)-v(out))*1000
let vds_min = vds_v
if vds_o < vds_min
  let vds_min = vds_o
end
let ifol_v = @m.xdut.xmskv.msky130_fd_pr__nfet_01v8[id]*1e9
let ifol_o = @m.xdut.xmsko.msky130_fd_pr__nfet_01v8[id]*1e9
let ifol_max = ifol_v
if ifol_o > ifol_max
  let ifol_max = ifol_o
end
let vdv = v(xdut.dv)
let vgv = v(xdut.gv)
set irep_vcm = "$&irep_v"
set irep_out = "$&irep_o"
echo "irep_vcm_pa = $&irep_v_pa"
echo "irep_out_pa = $&irep_o_pa"
echo "vgs_rep_mv = $&vgs_v"
echo "vgs_rep_vcm_mv = $&vgs_v"
echo "vgs_rep_out_mv = $&vgs_o"
echo "vds_rep_vcm_mv = $&vds_v"
echo "vds_rep_out_mv = $&vds_o"
echo "vds_rep_mv = $&vds_min"
echo "ifollow_vcm_na = $&ifol_v"
echo "ifollow_out_na = $&ifol_o"
echo "ifollow_na = $&ifol_max"

* ------------------------------------------------------------------
* Leakage, settle low
* ------------------------------------------------------------------
* Every current is signed as it enters the node. ngspice gives a pfet's
* junction current in the n-channel frame, so its sign is turned.

* boost gate steering switches into ib
let steer_n = @m.xdut.xmbn.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmbn.msky130_fd_pr__nfet_01v8[ibs]
let steer_p = @m.xdut.xmbp.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xmbp.msky130_fd_pr__pfet_01v8[ibd]
let steer_pct = abs(steer_n + steer_p)/@iref[dc]*100
echo "steer_leak_pct = $&steer_pct"

* terms on each replica drain, in % of its own I_rep
let boost_v = (@m.xdut.xmbv.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xmbv.msky130_fd_pr__pfet_01v8[ibd])/$irep_vcm*100
let boost_o = (@m.xdut.xmbo.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xmbo.msky130_fd_pr__pfet_01v8[ibd])/$irep_out*100
let source_v = -@m.xdut.xmsv2.msky130_fd_pr__pfet_01v8[ibd]/$irep_vcm*100
let source_o = -@m.xdut.xmso2.msky130_fd_pr__pfet_01v8[ibd]/$irep_out*100
let short_v = (@m.xdut.xmdsv.msky130_fd_pr__nfet_01v8[ibd] - @m.xdut.xmdsv.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xmdpv.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xmdpv.msky130_fd_pr__pfet_01v8[ibs])/$irep_vcm*100
let short_o = (@m.xdut.xmdso.msky130_fd_pr__nfet_01v8[ibd] - @m.xdut.xmdso.msky130_fd_pr__nfet_01v8[id] - @m.xdut.xmdpo.msky130_fd_pr__pfet_01v8[id] - @m.xdut.xmdpo.msky130_fd_pr__pfet_01v8[ibs])/$irep_out*100
let gate_v = 0 - (@m.xdut.xmsfv.msky130_fd_pr__nfet_01v8[igs] + @m.xdut.xmsfv.msky130_fd_pr__nfet_01v8[igd] + @m.xdut.xmsfv.msky130_fd_pr__nfet_01v8[igb] + @m.xdut.xmsfv.msky130_fd_pr__nfet_01v8[igcs] + @m.xdut.xmsfv.msky130_fd_pr__nfet_01v8[igcd])/$irep_vcm*100
let gate_o = 0 - (@m.xdut.xmsfo.msky130_fd_pr__nfet_01v8[igs] + @m.xdut.xmsfo.msky130_fd_pr__nfet_01v8[igd] + @m.xdut.xmsfo.msky130_fd_pr__nfet_01v8[igb] + @m.xdut.xmsfo.msky130_fd_pr__nfet_01v8[igcs] + @m.xdut.xmsfo.msky130_fd_pr__nfet_01v8[igcd])/$irep_out*100
set boost_v = "$&boost_v"
set boost_o = "$&boost_o"
set source_v = "$&source_v"
set source_o = "$&source_o"
set short_v = "$&short_v"
set short_o = "$&short_o"
set gate_v = "$&gate_v"
set gate_o = "$&gate_o"
let vdo = v(xdut.do)
let vgo = v(xdut.go)
set vdo = "$&vdo"
set vgo = "$&vgo"

* replica array: a copy of one unit at each drain's bias, since the
* array's vector instances cannot be probed
set replica_units = 94
alter vunit dc = vdv
alter vugate dc = vgv
op
let replica_v = @m.xunit.msky130_fd_pr__nfet_01v8[ibd]*$replica_units/$irep_vcm*100
set replica_v = "$&replica_v"
alter vunit dc = $vdo
alter vugate dc = $vgo
op
let replica_o = @m.xunit.msky130_fd_pr__nfet_01v8[ibd]*$replica_units/$irep_out*100
set replica_o = "$&replica_o"

let net_v = $replica_v + $boost_v + $source_v + $short_v + $gate_v
let net_o = $replica_o + $boost_o + $source_o + $short_o + $gate_o
echo "dv_replica_pct = $replica_v"
echo "dv_boost_pct = $boost_v"
echo "dv_source_pct = $source_v"
echo "dv_short_pct = $short_v"
echo "dv_follower_gate_pct = $gate_v"
echo "dv_net_pct = $&net_v"
echo "do_replica_pct = $replica_o"
echo "do_boost_pct = $boost_o"
echo "do_source_pct = $source_o"
echo "do_short_pct = $short_o"
echo "do_follower_gate_pct = $gate_o"
echo "do_net_pct = $&net_o"

* the rows hold the larger of the two drains
let leak_pct = abs($replica_v)
if abs($replica_o) > leak_pct
  let leak_pct = abs($replica_o)
end
let boost_pct = abs($boost_v)
if abs($boost_o) > boost_pct
  let boost_pct = abs($boost_o)
end
echo "replica_leak_pct = $&leak_pct"
echo "boost_leak_pct = $&boost_pct"

* drain and gate-line margins to either rail, out at both ends of its swing
set margin = 10
foreach level 0.25 0.75
  alter vout dc = $level
  op
  let margin = $margin
  foreach node dv do gv go
    let vnode = v(xdut.$node)
    if v(vdd) - vnode < margin
      let margin = v(vdd) - vnode
    end
    if vnode < margin
      let margin = vnode
    end
  end
  set margin = "$&margin"
end
let margin_mv = $margin*1000
echo "node_margin_mv = $&margin_mv"

* settle high, out at the top of its swing
alter vset dc = $&v(vdd)
alter vout dc = 0.75
op
let vds_sv = (v(xdut.dv)-v(vcm))*1000
let vds_so = (v(xdut.do)-v(out))*1000
let vds_settle = vds_sv
if vds_so < vds_settle
  let vds_settle = vds_so
end
let head_v = (v(vdd)-v(xdut.dv))*1000
let head_o = (v(vdd)-v(xdut.do))*1000
let headroom = head_v
if head_o < headroom
  let headroom = head_o
end
* the follower short carries the sink current from drain to gate line
let ishort_v = @m.xdut.xmdsv.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmdpv.msky130_fd_pr__pfet_01v8[id]
let ishort_o = @m.xdut.xmdso.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmdpo.msky130_fd_pr__pfet_01v8[id]
let iboost_v = @m.xdut.xmbv.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmsv2.msky130_fd_pr__pfet_01v8[id] - ishort_v
let iboost_o = @m.xdut.xmbo.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmso2.msky130_fd_pr__pfet_01v8[id] - ishort_o
let ratio_v = iboost_v/$irep_vcm
let ratio_o = iboost_o/$irep_out
let ratio = ratio_v
if ratio_o < ratio
  let ratio = ratio_o
end
echo "vds_rep_settle_vcm_mv = $&vds_sv"
echo "vds_rep_settle_out_mv = $&vds_so"
echo "vds_rep_settle_mv = $&vds_settle"
echo "boost_ratio_vcm = $&ratio_v"
echo "boost_ratio_out = $&ratio_o"
echo "boost_ratio = $&ratio"
echo "boost_headroom_mv = $&headroom"

* ------------------------------------------------------------------
* Both elements for the model, settle low and high
* ------------------------------------------------------------------
* The feedback element runs from out to vn and the vcm-side element
* from vcm to vp, each swept with the other at rest. The vcm-side pair
* shares one gate line and body on vcm, so it saturates only when vp
* rises, and its saturation is read 0.1 V above vcm.
set settled = 0
foreach level 0 $&v(vdd)
  alter vset dc = $level
  alter vout dc = 0.5
  alter vp dc = 0.5
  dc vout 0.499 0.501 0.001
  let slope = deriv(i(vn))
  let g_fb_ps = abs(slope[1]) * 1e12
  set g_fb_ps = "$&g_fb_ps"
  dc vout 0.25 0.75 0.25
  let isat_fb_fa = (abs(i(vn)[0]) + abs(i(vn)[2])) / 2 * 1e15
  set isat_fb_fa = "$&isat_fb_fa"
  alter vout dc = 0.5
  dc vp 0.499 0.501 0.001
  let slope = deriv(i(vp))
  let g_ref_ps = abs(slope[1]) * 1e12
  set g_ref_ps = "$&g_ref_ps"
  dc vp 0.5 0.6 0.1
  let isat_ref_fa = abs(i(vp)[1]) * 1e15
  set isat_ref_fa = "$&isat_ref_fa"
  if $settled = 0
    echo "g_fb_ps = $g_fb_ps"
    echo "isat_fb_fa = $isat_fb_fa"
    echo "g_ref_ps = $g_ref_ps"
    echo "isat_ref_fa = $isat_ref_fa"
  else
    echo "g_fb_settle_ps = $g_fb_ps"
    echo "isat_fb_settle_fa = $isat_fb_fa"
    echo "g_ref_settle_ps = $g_ref_ps"
    echo "isat_ref_settle_fa = $isat_ref_fa"
  end
  set settled = 1
end
.endc
.end
