* ota_open.sp -- afe_ota open-loop gain, phase and operating point
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------
vdd    vdd    0   {vdd}
vbuf   vddbuf 0   {vdd}
vcm    cm     0   0.5
vin    vp     cm  dc 0 ac 1 pulse(0 0 1u 1u 1u 1 2)
iref   vddbuf iref 100n

* ------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------
xdut   vdd 0 vp vn vout ib afe_ota

* ------------------------------------------------------------------
* Next stage and bias
* ------------------------------------------------------------------
* afe_bias and afe_buf run from their own supply, so i(vdd) is the
* OTA's current alone.
xbias  vddbuf 0 iref ib ib_pr bias_buf afe_bias
xbuf   vddbuf 0 vout out bias_buf afe_buf
cwvout vout   0   10f
cwout  out    0   20f
cload  out    0   5p
* unused element output, held at its reference diode level
vprbias ib_pr  0   {vdd - 0.85}

* ------------------------------------------------------------------
* DC servo
* ------------------------------------------------------------------
* The inductor closes the loop at DC only, so out rests at vn and vout
* one follower VGS above it. vshift moves out by the output swing.
vshift out    fb  0
lservo fb     vn  1e9
cservo vn     0   1e9

.control
set units = degrees

* ------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------
op
let vout_v      = v(vout)
let out_v       = v(out)
let offset_uv   = (v(vn) - v(vp)) * 1e6
let mirror_v    = v(xdut.mirror)
let stage1_v    = v(xdut.stage1)
let tail_vsd_mv = (v(vdd) - v(xdut.tail)) * 1e3
let vsg1_mv     = (v(xdut.tail) - v(vn)) * 1e3
let vsg_ref_mv  = (v(vdd) - v(ib)) * 1e3
let i_supply_ua = -i(vdd) * 1e6
echo "vout_v = $&vout_v"
echo "out_v = $&out_v"
echo "offset_uv = $&offset_uv"
echo "mirror_v = $&mirror_v"
echo "stage1_v = $&stage1_v"
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "vsg1_mv = $&vsg1_mv"
echo "vsg_ref_mv = $&vsg_ref_mv"
echo "i_supply_ua = $&i_supply_ua"

* Currents
let id_m1_ua = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[id]) * 1e6
let id_m2_ua = abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8[id]) * 1e6
let id_m3_ua = abs(@m.xdut.xm3a.msky130_fd_pr__nfet_01v8[id]) * 1e6
let id_m4_ua = abs(@m.xdut.xm4a.msky130_fd_pr__nfet_01v8[id]) * 1e6
let id_m5_ua = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[id]) * 1e6
let id_m6_ua = abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8[id]) * 1e6
let id_m7_ua = abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[id]) * 1e6
let id_m8_ua = abs(@m.xdut.xm8.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo "id_m1_ua = $&id_m1_ua"
echo "id_m2_ua = $&id_m2_ua"
echo "id_m3_ua = $&id_m3_ua"
echo "id_m4_ua = $&id_m4_ua"
echo "id_m5_ua = $&id_m5_ua"
echo "id_m6_ua = $&id_m6_ua"
echo "id_m7_ua = $&id_m7_ua"
echo "id_m8_ua = $&id_m8_ua"

* Transconductances
let gm_m1_us = @m.xdut.xm1.msky130_fd_pr__pfet_01v8[gm] * 1e6
let gmid_m1  = @m.xdut.xm1.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[id])
let gm_m6_us = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[gm] * 1e6
echo "gm_m1_us = $&gm_m1_us"
echo "gmid_m1 = $&gmid_m1"
echo "gm_m6_us = $&gm_m6_us"

* Saturation margins, vds - vdsat (top unit of each load stack)
let sat_m1_mv = (abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let sat_m2_mv = (abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let sat_m3_mv = (abs(@m.xdut.xm3a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm3a.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let sat_m4_mv = (abs(@m.xdut.xm4a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm4a.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let sat_m5_mv = (abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let sat_m6_mv = (abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let sat_m7_mv = (abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "sat_m1_mv = $&sat_m1_mv"
echo "sat_m2_mv = $&sat_m2_mv"
echo "sat_m3_mv = $&sat_m3_mv"
echo "sat_m4_mv = $&sat_m4_mv"
echo "sat_m5_mv = $&sat_m5_mv"
echo "sat_m6_mv = $&sat_m6_mv"
echo "sat_m7_mv = $&sat_m7_mv"

* ------------------------------------------------------------------
* Open-loop response
* ------------------------------------------------------------------
ac dec 40 0.1 100meg
let freq      = real(frequency)
let count     = length(freq)
let gain_db   = vdb(vout)
let follow_db = vdb(out)
let phase     = cph(v(vout))
let phase_out = cph(v(out))

* Crossings, interpolated on log frequency
* gbw_hz is the gain times frequency at 10 kHz, on the -20 dB/decade slope.
* The unity figures close the loop at vout (follower as load) and at out
* (through the follower). The channel figures cross at beta = 1/105.
let dc_gain_db      = gain_db[0]
let gbw_hz          = 0
let f_unity_hz      = 0
let pm_unity_deg    = 0
let f_follower_hz   = 0
let pm_follower_deg = 0
let f_channel_hz    = 0
let pm_channel_deg  = 0
let k = 1
while k < count
  if gbw_hz = 0 and freq[k] >= 1e4
    let gbw_hz = freq[k] * 10^(gain_db[k] / 20)
  end
  if f_unity_hz = 0 and gain_db[k] <= 0
    let frac = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    let f_unity_hz   = 10^(log10(freq[k - 1]) + frac * log10(freq[k] / freq[k - 1]))
    let pm_unity_deg = 180 + phase[k - 1] + frac * (phase[k] - phase[k - 1])
  end
  if f_follower_hz = 0 and follow_db[k] <= 0
    let frac = follow_db[k - 1] / (follow_db[k - 1] - follow_db[k])
    let f_follower_hz   = 10^(log10(freq[k - 1]) + frac * log10(freq[k] / freq[k - 1]))
    let pm_follower_deg = 180 + phase_out[k - 1] + frac * (phase_out[k] - phase_out[k - 1])
  end
  if f_channel_hz = 0 and follow_db[k] <= 40.42
    let frac = (follow_db[k - 1] - 40.42) / (follow_db[k - 1] - follow_db[k])
    let f_channel_hz   = 10^(log10(freq[k - 1]) + frac * log10(freq[k] / freq[k - 1]))
    let pm_channel_deg = 180 + phase_out[k - 1] + frac * (phase_out[k] - phase_out[k - 1])
  end
  let k = k + 1
end
* input capacitance at vp, vn held by the servo, at the 100 Hz point
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_hz = $&gbw_hz"
echo "f_unity_hz = $&f_unity_hz"
echo "pm_unity_deg = $&pm_unity_deg"
echo "f_follower_hz = $&f_follower_hz"
echo "pm_follower_deg = $&pm_follower_deg"
echo "f_channel_hz = $&f_channel_hz"
echo "pm_channel_deg = $&pm_channel_deg"

* ------------------------------------------------------------------
* Output swing
* ------------------------------------------------------------------
alter vshift dc = 0.25
op
let vout_high_v    = v(vout)
let m7_vsd_high_mv = (v(vdd) - v(vout)) * 1e3
let sat_m7_high_mv = (abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "vout_high_v = $&vout_high_v"
echo "m7_vsd_high_mv = $&m7_vsd_high_mv"
echo "sat_m7_high_mv = $&sat_m7_high_mv"

alter vshift dc = -0.25
op
let vout_low_v    = v(vout)
let sat_m6_low_mv = (abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "vout_low_v = $&vout_low_v"
echo "sat_m6_low_mv = $&sat_m6_low_mv"

* Ends of the swing at out, the servo asking for more than the rails
alter vshift dc = 1.5
op
let out_high_v = v(out)
echo "out_high_v = $&out_high_v"

alter vshift dc = -1.5
op
let out_low_v = v(out)
echo "out_low_v = $&out_low_v"

* Charge into vp for a 40 mV step with vn held, which rails the output
* as an electrode step does. The small-signal figure would carry the
* first stage's Miller capacitance, which a railed stage lacks.
alter vshift dc = 0
alter @vin[pulse] = [ 0 40m 1u 1u 1u 1 2 ]
tran 10n 40u
let charge = integ(-i(vin))
let c_vp_step_pf = charge[length(charge) - 1] / 40m * 1e12
echo "c_vp_step_pf = $&c_vp_step_pf"
.endc

.end
