* ota_noise.sp -- afe_ota input-referred noise, 0.5 Hz to 1 kHz
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------
vdd    vdd    0   {vdd}
vbuf   vddbuf 0   {vdd}
vcm    cm     0   0.5
vin    vp     cm  dc 0 ac 1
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
* The inductor closes the loop at DC only, so out rests at vn.
lservo out    vn  1e9
cservo vn     0   1e9

.control
* KLU gives wrong .noise results, so the sparse solver is forced.
option sparse

* ------------------------------------------------------------------
* Integrated noise and contributions
* ------------------------------------------------------------------
noise v(vout) vin dec 100 0.5 1k 1
setplot noise1
let gain   = onoise_spectrum / inoise_spectrum
let points = length(frequency)

* Pair, thermal
let pair_thermal_density = 0 * inoise_spectrum
foreach source onoise.m.xdut.xm1.msky130_fd_pr__pfet_01v8.id onoise.m.xdut.xm2.msky130_fd_pr__pfet_01v8.id
  let part = $source
  let pair_thermal_density = pair_thermal_density + part * part
end

* Pair, flicker
let pair_flicker_density = 0 * inoise_spectrum
foreach source onoise.m.xdut.xm1.msky130_fd_pr__pfet_01v8.1overf onoise.m.xdut.xm2.msky130_fd_pr__pfet_01v8.1overf
  let part = $source
  let pair_flicker_density = pair_flicker_density + part * part
end

* Load stacks
let load_density = 0 * inoise_spectrum
foreach source onoise.m.xdut.xm3a.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xm3b.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xm3c.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xm3d.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xm3e.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xm3f.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xm3g.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xm4a.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xm4b.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xm4c.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xm4d.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xm4e.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xm4f.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xm4g.msky130_fd_pr__nfet_01v8
  let part = $source
  let load_density = load_density + part * part
end

* Load stacks, flicker
let load_flicker_density = 0 * inoise_spectrum
foreach source onoise.m.xdut.xm3a.msky130_fd_pr__nfet_01v8.1overf onoise.m.xdut.xm3b.msky130_fd_pr__nfet_01v8.1overf onoise.m.xdut.xm3c.msky130_fd_pr__nfet_01v8.1overf onoise.m.xdut.xm3d.msky130_fd_pr__nfet_01v8.1overf onoise.m.xdut.xm3e.msky130_fd_pr__nfet_01v8.1overf onoise.m.xdut.xm3f.msky130_fd_pr__nfet_01v8.1overf onoise.m.xdut.xm3g.msky130_fd_pr__nfet_01v8.1overf onoise.m.xdut.xm4a.msky130_fd_pr__nfet_01v8.1overf onoise.m.xdut.xm4b.msky130_fd_pr__nfet_01v8.1overf onoise.m.xdut.xm4c.msky130_fd_pr__nfet_01v8.1overf onoise.m.xdut.xm4d.msky130_fd_pr__nfet_01v8.1overf onoise.m.xdut.xm4e.msky130_fd_pr__nfet_01v8.1overf onoise.m.xdut.xm4f.msky130_fd_pr__nfet_01v8.1overf onoise.m.xdut.xm4g.msky130_fd_pr__nfet_01v8.1overf
  let part = $source
  let load_flicker_density = load_flicker_density + part * part
end

* Mirrors, second stage and Rz
let rest_density = 0 * inoise_spectrum
foreach source onoise.m.xdut.xm5.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xm6.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xm7.msky130_fd_pr__pfet_01v8 onoise.m.xdut.xm8.msky130_fd_pr__pfet_01v8 onoise_r.xdut.xr1.rbody onoise_r.xdut.xr1.rhead
  let part = $source
  let rest_density = rest_density + part * part
end

let total        = integ(inoise_spectrum * inoise_spectrum)
let pair_thermal = integ(pair_thermal_density / (gain * gain))
let pair_flicker = integ(pair_flicker_density / (gain * gain))
let load_all     = integ(load_density / (gain * gain))
let load_flicker = integ(load_flicker_density / (gain * gain))
let rest         = integ(rest_density / (gain * gain))

let vn_in_uvrms        = sqrt(total[points - 1]) * 1e6
let pair_thermal_uvrms = sqrt(pair_thermal[points - 1]) * 1e6
let pair_flicker_uvrms = sqrt(pair_flicker[points - 1]) * 1e6
let load_uvrms         = sqrt(load_all[points - 1]) * 1e6
let load_flicker_uvrms = sqrt(load_flicker[points - 1]) * 1e6
let rest_uvrms         = sqrt(rest[points - 1]) * 1e6
echo "vn_in_uvrms = $&vn_in_uvrms"
echo "pair_thermal_uvrms = $&pair_thermal_uvrms"
echo "pair_flicker_uvrms = $&pair_flicker_uvrms"
echo "load_uvrms = $&load_uvrms"
echo "load_flicker_uvrms = $&load_flicker_uvrms"
echo "rest_uvrms = $&rest_uvrms"

* ------------------------------------------------------------------
* Spot densities
* ------------------------------------------------------------------
noise v(vout) vin dec 10 1 1.001k
setplot noise3
let density       = inoise_spectrum * 1e9
let vn_1hz_nvrt   = density[0]
let vn_10hz_nvrt  = density[10]
let vn_100hz_nvrt = density[20]
let vn_1khz_nvrt  = density[30]
echo "vn_1hz_nvrt = $&vn_1hz_nvrt"
echo "vn_10hz_nvrt = $&vn_10hz_nvrt"
echo "vn_100hz_nvrt = $&vn_100hz_nvrt"
echo "vn_1khz_nvrt = $&vn_1khz_nvrt"
.endc

.end
