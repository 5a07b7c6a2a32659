* bias_out.sp -- afe_bias outputs into consumer reference diodes
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------
.param iref_a = 100n

vdd    vdd     0        {vdd}
vsense vdd     vdd_bias 0
iref   vdd     iref     {iref_a}
iref2  vdd     iref2    {iref_a}

* ------------------------------------------------------------------
* Cell under test, current outputs into consumer PMOS diodes, the
* diode line into the buffer's sink
* ------------------------------------------------------------------
xdut   vdd_bias 0 iref  ota  pr  bias  afe_bias

vm_ota  ota_d  ota  0
vm_pr   pr_d   pr   0

* Diodes sized for VSG near 0.80 V at ss_cold, the OTA's as its M8
xd_ota ota_d ota_d vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=200 nf=20
+ ad='int((20+1)/2)*200/20*0.29' as='int((20+2)/2)*200/20*0.29'
+ pd='2*int((20+1)/2)*(200/20+0.29)' ps='2*int((20+2)/2)*(200/20+0.29)'
+ nrd='0.29/200' nrs='0.29/200' sa=0 sb=0 sd=0 mult=1 m=1
xd_pr  pr_d  pr_d  vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=2
+ ad='int((2+1)/2)*40/2*0.29' as='int((2+2)/2)*40/2*0.29'
+ pd='2*int((2+1)/2)*(40/2+0.29)' ps='2*int((2+2)/2)*(40/2+0.29)'
+ nrd='0.29/40' nrs='0.29/40' sa=0 sb=0 sd=0 mult=1 m=1

* Buffer with its follower off, so the sink current flows in vm_buf
vbuf_in buf_in  0   0
vm_buf  buf_out 0   0.5
xbuf    vdd 0 buf_in buf_out bias afe_buf

* ------------------------------------------------------------------
* Second copy, outputs held at fixed voltages
* ------------------------------------------------------------------
xrout  vdd 0 iref2 rota rpr rbias afe_bias
xrbuf  vdd 0 buf_in rbuf_out rbias afe_buf

vr_ota rota     0 {vdd - 0.85}
vr_pr  rpr      0 {vdd - 0.85}
vr_buf rbuf_out 0 0.5

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
.control
op

let i_ota   = i(vm_ota) * 1e6
let i_pr    = i(vm_pr)  * 1e6
let i_sink  = -i(vm_buf) * 1e6
let ota_err = (i_ota  / 0.12 - 1) * 100
let pr_err  = (i_pr   / 0.02 - 1) * 100
let buf_err = (i_sink / 1.00 - 1) * 100
let supply  = abs(i(vsense)) * 1e6
let pin     = v(iref) * 1000

* Margins at vdd - 0.85 V, floor at the output device's source plus vdsat
let ota_floor  = v(rbias)   + @m.xrout.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let pr_floor   = v(xrout.foot_pr)  + @m.xrout.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let ota_margin = (v(rota) - ota_floor) * 1000
let pr_margin  = (v(rpr)  - pr_floor)  * 1000
let bias_mv    = v(bias) * 1000

echo "ib_ota_ua        = $&i_ota"
echo "ib_pr_ua         = $&i_pr"
echo "sink_ua          = $&i_sink"
echo "ib_ota_err_pct   = $&ota_err"
echo "ib_pr_err_pct    = $&pr_err"
echo "sink_err_pct     = $&buf_err"
echo "ib_ota_margin_mv = $&ota_margin"
echo "ib_pr_margin_mv  = $&pr_margin"
echo "bias_buf_mv      = $&bias_mv"
echo "supply_ua        = $&supply"
echo "iref_pin_mv      = $&pin"

* Output resistance from vdd - 0.85 V to vdd - 0.50 V, and the sink's
* from out at 0.50 V to 0.75 V
let ota_low = -i(vr_ota)
let pr_low  = -i(vr_pr)
let buf_low = -i(vr_buf)
let v_high  = v(vdd) - 0.50
set ota_low = $&ota_low
set pr_low  = $&pr_low
set buf_low = $&buf_low
alter vr_ota dc = $&v_high
alter vr_pr  dc = $&v_high
alter vr_buf dc = 0.75
op

let ota_rout  = 0.35 / (-i(vr_ota) - $ota_low) / 1e9
let pr_rout   = 0.35 / (-i(vr_pr)  - $pr_low)  / 1e9
let sink_rout = 0.25 / (-i(vr_buf) - $buf_low) / 1e6
echo "ib_ota_rout_gohm = $&ota_rout"
echo "ib_pr_rout_gohm  = $&pr_rout"
echo "sink_rout_mohm   = $&sink_rout"
.endc

.end
