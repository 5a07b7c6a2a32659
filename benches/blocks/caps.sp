* caps.sp -- afe_caps input, feedback and node capacitance
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Every port held, one driven at a time
* ------------------------------------------------------------------
vinp  inp  0  dc 0    ac 0
vinn  inn  0  dc 0    ac 0
vvp   vp   0  dc 0.5  ac 0
vvn   vn   0  dc 0.5  ac 0
vout  out  0  dc 0.5  ac 0
vvcm  vcm  0  dc 0.5  ac 0

xdut  inp inn vp vn out vcm 0 afe_caps

* ------------------------------------------------------------------
* Capacitances at 10 Hz, from the current into vn or vp
* ------------------------------------------------------------------
.control
let omega = 2 * pi * 10

alter @vinn[acmag] = 1
ac lin 1 10 10
let c_in_pf = abs(imag(i(vvn))) / omega * 1e12
set c_in_pf = "$&c_in_pf"
alter @vinn[acmag] = 0

alter @vout[acmag] = 1
ac lin 1 10 10
let c_f_pf = abs(imag(i(vvn))) / omega * 1e12
set c_f_pf = "$&c_f_pf"
alter @vout[acmag] = 0

alter @vinp[acmag] = 1
ac lin 1 10 10
let c_in_p_pf = abs(imag(i(vvp))) / omega * 1e12
set c_in_p_pf = "$&c_in_p_pf"
alter @vinp[acmag] = 0

alter @vvcm[acmag] = 1
ac lin 1 10 10
let c_f_p_pf = abs(imag(i(vvp))) / omega * 1e12
set c_f_p_pf = "$&c_f_p_pf"
alter @vvcm[acmag] = 0

* the node's own capacitance, every other port at AC ground
alter @vvn[acmag] = 1
ac lin 1 10 10
let c_vn_pf = abs(imag(i(vvn))) / omega * 1e12 - $c_in_pf - $c_f_pf

echo "c_in_pf   = $c_in_pf"
echo "c_f_pf    = $c_f_pf"
echo "c_in_p_pf = $c_in_p_pf"
echo "c_f_p_pf  = $c_f_p_pf"
echo "c_vn_pf   = $&c_vn_pf"
.endc

.end
