* buf_load.sp -- afe_buf follower into the 5 pF ADC load
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------
vdd   vdd  0   {vdd}
vin   in   0   dc 1.0 ac 1
cload out  0   5p

xdut  vdd  0   in  out  bias  afe_buf

* ------------------------------------------------------------------
* Bias, from its own supply so that i(vdd) is the buffer's alone
* ------------------------------------------------------------------
vbias  vddbias 0    {vdd}
iref   vddbias iref 100n
xbias  vddbias 0 iref ib_ota ib_pr bias afe_bias
* ib_ota into a copy of the OTA's reference diode, ib_pr held at its
* reference diode level
xd_ota ib_ota ib_ota vddbias vddbias sky130_fd_pr__pfet_01v8 L=1 W=200 nf=20
+ ad='int((20+1)/2)*200/20*0.29' as='int((20+2)/2)*200/20*0.29'
+ pd='2*int((20+1)/2)*(200/20+0.29)' ps='2*int((20+2)/2)*(200/20+0.29)'
+ nrd='0.29/200' nrs='0.29/200' sa=0 sb=0 sd=0 mult=1 m=1
vprbias ib_pr  0   {vdd - 0.85}

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
.control

* Input for out at 0.25, 0.50 and 0.75 V. Each step adds the output error to the
* input, which converges quickly because the follower's gain is near one.
set in_now = 1.0
foreach target 0.25 0.50 0.75
  repeat 6
    alter vin dc = $in_now
    op
    let step = $in_now + $target - v(out)
    set in_now = $&step
  end
  alter vin dc = $in_now
  op
  if $target = 0.25
    set in_low = $in_now
    let margin = (v(out) - @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
    set margin = $&margin
  end
  if $target = 0.50
    set in_mid = $in_now
    let vgs = (v(in) - v(out)) * 1000
    let supply = -i(vdd) * 1e6
    let gate = v(bias) * 1000
    set vgs = $&vgs
    set supply = $&supply
    set gate = $&gate
  end
  if $target = 0.75
    set in_high = $in_now
    let headroom = (v(vdd) - v(in)) * 1000
    set headroom = $&headroom
  end
end

* Best-fit line of out against in over the swing
dc vin $in_low $in_high 1m
let x = v(in)
let y = v(out)
let dx = x - mean(x)
let dy = y - mean(y)
let slope = mean(dx * dy) / mean(dx * dx)
let bend = vecmax(abs(dy - slope * dx)) * 1000
set bend = $&bend

* Small-signal gain and bandwidth at out = 0.50 V
alter vin dc = $in_mid
ac dec 50 1 100meg
let mag = mag(v(out))
let gain = mag[0]
let edge = db(gain) - 3
meas ac bw_hz when vdb(out) = $&edge fall=1

echo "vgs_mv         = $vgs"
echo "gain           = $&gain"
echo "sink_margin_mv = $margin"
echo "supply_ua      = $supply"
echo "linearity_mv   = $bend"
echo "in_headroom_mv = $headroom"
echo "sink_gate_mv   = $gate"
.endc

.end
