* replica_loop.sp -- afe_pr gate lines after I_rep steps and settle edges
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------
* settle low, I_rep up 10 %, settle rises, I_rep up 10 % again,
* settle falls; the post script is given the same event times
.param tstep_low  = 1m
.param trise      = 20m
.param tstep_high = 22m
.param tfall      = 25m
.param tstop      = 60m
.param tedge      = 1u
.param tmax       = 5u
.param ibias      = 20n

* Tight tolerances, because 1 % of the 3.7 mV step is 37 uV. The
* truncation error is held tighter than ngspice's trtol of 7, because
* at tt that default let the step fall to about 10 ps for a few
* microseconds after the I_rep step, and the run took ten minutes.
.option reltol=1e-5 trtol=1

* ------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------
vsup  vdd    0   {vdd}
vcm   vcm    0   0.5
vp    vp     0   0.5
vn    vn     0   0.5
vout  out    0   0.5
vset  settle 0   pwl(0 0 {trise} 0 {trise+tedge} {vdd} {tfall} {vdd} {tfall+tedge} 0)
iref  ib     0   pwl(0 {ibias} {tstep_low} {ibias} {tstep_low+tedge} {1.1*ibias}
+                    {tstep_high} {1.1*ibias} {tstep_high+tedge} {1.21*ibias})
iquad ibq    0   pwl(0 {ibias} {tstep_low} {ibias} {tstep_low+tedge} {1.1*ibias}
+                    {tstep_high} {1.1*ibias} {tstep_high+tedge} {1.21*ibias})

* ------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------
* xdut has the single channel's gate lines. xquad is a second copy
* whose gv also carries the halves and routes of three more channels
* (about 1 pF), as when four channels share one replica.
xdut  vdd 0 vcm settle vp vn out ib  afe_pr
xquad vdd 0 vcm settle vp vn out ibq afe_pr
xgvq  xquad.gv vcm sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35 MF=1

* ------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------
.tran {tmax} {tstop} 0 {tmax}

.control
save v(xdut.gv) v(xdut.go) v(xquad.gv) v(xquad.go)
run
let gv = v(xdut.gv)
let go = v(xdut.go)
let gv_quad = v(xquad.gv)
let go_quad = v(xquad.go)
write replica_loop.raw gv go gv_quad go_quad
.endc
.end
