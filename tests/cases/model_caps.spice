* ------------------------------------------------------------------
* model_caps.spice -- capacitor array and core for the model tests
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Decoy with a longer name
* ------------------------------------------------------------------
.subckt afe_caps_wide inp inn vp vn out vcm vss
xcin    vn inn  sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=50 m=50
xcf     out vn  sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends

* ------------------------------------------------------------------
* Array as xschem writes it
* ------------------------------------------------------------------
.subckt afe_caps inp inn vp vn out vcm vss
xcinp1  vp inp  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=60 m=60
xcinp2  vp inp  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=40 m=40
xcinn1  vn inn  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=60 m=60
xcinn2  inn vn  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=40 m=40
xcfp    vcm vp  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xcfn    out vn  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
.ends

* ------------------------------------------------------------------
* Drawn core as magic writes it
* ------------------------------------------------------------------
.subckt afe_core vdd vss inp inn vcm settle
+ vout out ib_ota ib_pr
X0 vn inn sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2 m=98
X1 inn vn sky130_fd_pr__cap_mim_m3_1
+ l=22.2 w=22.2 m=2
X2 out vn sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X3 vp inp sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=4
X4 vn vcm vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
C0 vn inn 12.5f
C1 out vn 0.0031p
C2 vn vss 40f
C3 vn vss 1e-03f
C4 vp vn 0.8f
C5 vp inn 3f
C6 vn vn 5f
C7 inn vn
+ 2.5f
.ends afe_core

* ------------------------------------------------------------------
* Later cell, never read
* ------------------------------------------------------------------
.subckt afe_spare vn inn
X0 vn inn sky130_fd_pr__cap_mim_m3_1 l=5 w=5 m=7
C0 vn inn 1p
.ends afe_spare
