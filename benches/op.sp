* op.sp -- operating points and headroom at rest and at full swing
* ------------------------------------------------------------------

.include spice/afe_channel.spice

* ------------------------------------------------------------------
* Stimulus, 5 mVpp at 10 Hz for a 500 mVpp output
* ------------------------------------------------------------------
.param fsig    = 10
.param vpp     = 5m
.param cycles  = 3                       $ one to clear the start, two kept
.param tstop   = {cycles/fsig}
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
* rest: each margin is |vds| - |vdsat|, positive in saturation
op
let vsg1_v = v(vcm) + abs(@m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8[vgs])
let vout_v = v(xdut.vout)
let vgs_rep_mv = (v(xdut.xcore.xpr.gv) - v(vcm))*1000
let prf_dc_fa = @m.xdut.xcore.xpr.xmfa.msky130_fd_pr__nfet_01v8[id]*1e15
echo "vcm_plus_vsg1_v = $&vsg1_v"
echo "vout_v = $&vout_v"
echo "vgs_rep_mv = $&vgs_rep_mv"
echo "prf_dc_fa = $&prf_dc_fa"
let ota_pair_m1_mv = (abs(@m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "ota_pair_m1_margin_mv = $&ota_pair_m1_mv"
let ota_pair_m2_mv = (abs(@m.xdut.xcore.xota.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm2.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "ota_pair_m2_margin_mv = $&ota_pair_m2_mv"
let ota_load_m3a_mv = (abs(@m.xdut.xcore.xota.xm3a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm3a.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "ota_load_m3a_margin_mv = $&ota_load_m3a_mv"
let ota_load_m4a_mv = (abs(@m.xdut.xcore.xota.xm4a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm4a.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "ota_load_m4a_margin_mv = $&ota_load_m4a_mv"
let ota_tail_m5_mv = (abs(@m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "ota_tail_m5_margin_mv = $&ota_tail_m5_mv"
let ota_stage2_m6_mv = (abs(@m.xdut.xcore.xota.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm6.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "ota_stage2_m6_margin_mv = $&ota_stage2_m6_mv"
let ota_source_m7_mv = (abs(@m.xdut.xcore.xota.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm7.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "ota_source_m7_margin_mv = $&ota_source_m7_mv"
let ota_ref_m8_mv = (abs(@m.xdut.xcore.xota.xm8.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm8.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "ota_ref_m8_margin_mv = $&ota_ref_m8_mv"
let buf_follower_mv = (abs(@m.xdut.xbuf.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xm5.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "buf_follower_margin_mv = $&buf_follower_mv"
let buf_sink_m4_mv = (abs(@m.xdut.xbuf.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xm4.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "buf_sink_m4_margin_mv = $&buf_sink_m4_mv"
let bias_ota_m3_mv = (abs(@m.xdut.xbias.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm3.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "bias_ota_m3_margin_mv = $&bias_ota_m3_mv"
let bias_pr_m7_mv = (abs(@m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "bias_pr_m7_margin_mv = $&bias_pr_m7_mv"
let pr_ref_mv = (abs(@m.xdut.xcore.xpr.xmref.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xpr.xmref.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "pr_ref_margin_mv = $&pr_ref_mv"
let pr_source_v_mv = (abs(@m.xdut.xcore.xpr.xmsv2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xpr.xmsv2.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "pr_source_v_margin_mv = $&pr_source_v_mv"
let pr_source_o_mv = (abs(@m.xdut.xcore.xpr.xmso2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xpr.xmso2.msky130_fd_pr__pfet_01v8[vdsat]))*1000
echo "pr_source_o_margin_mv = $&pr_source_o_mv"

* full swing: the least margin over the last two cycles
save @m.xdut.xbuf.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbuf.xm4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xota.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota.xm7.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xota.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xota.xm6.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xpr.xmso2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xpr.xmso2.msky130_fd_pr__pfet_01v8[vdsat]
save v(out)
run
let tstop_value = 0.3
let tfrom = 0.1
meas tran out_max max v(out) from=$&tfrom to=$&tstop_value
meas tran out_min min v(out) from=$&tfrom to=$&tstop_value
let buf_sink_m4_sw = (abs(@m.xdut.xbuf.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xm4.msky130_fd_pr__nfet_01v8[vdsat]))*1000
meas tran buf_sink_m4_swing_mv min buf_sink_m4_sw from=$&tfrom to=$&tstop_value
let ota_source_m7_sw = (abs(@m.xdut.xcore.xota.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm7.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran ota_source_m7_swing_mv min ota_source_m7_sw from=$&tfrom to=$&tstop_value
let ota_stage2_m6_sw = (abs(@m.xdut.xcore.xota.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm6.msky130_fd_pr__nfet_01v8[vdsat]))*1000
meas tran ota_stage2_m6_swing_mv min ota_stage2_m6_sw from=$&tfrom to=$&tstop_value
let ota_tail_m5_sw = (abs(@m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran ota_tail_m5_swing_mv min ota_tail_m5_sw from=$&tfrom to=$&tstop_value
let pr_source_o_sw = (abs(@m.xdut.xcore.xpr.xmso2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xpr.xmso2.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran pr_source_o_swing_mv min pr_source_o_sw from=$&tfrom to=$&tstop_value
.endc
.end
