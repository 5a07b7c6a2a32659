* ------------------------------------------------------------------
* afe_core.spice -- OTA, pseudo-resistors and capacitor array
* ------------------------------------------------------------------
* The drawn core brings its own extracted capacitance, so this level
* carries no estimated wire loads.

.subckt afe_core vdd vss inp inn vcm settle vout out ib_ota ib_pr
xota     vdd vss vp vn vout ib_ota                      afe_ota
xpr      vdd vss vcm settle vp vn out ib_pr             afe_pr
xcaps    inp inn vp vn out vcm vss                      afe_caps
.ends afe_core
