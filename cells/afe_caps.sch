v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {afe_caps.sch -- input and feedback MiM capacitor array} 0 -560 0 0 0.5 0.5 {}
T {------------------------------------------------------------------
Ports} 0 -500 0 0 0.3 0.3 {}
C {iopin.sym} 40 -440 0 0 {name=p1 lab=inp}
C {iopin.sym} 40 -410 0 0 {name=p2 lab=inn}
C {iopin.sym} 40 -380 0 0 {name=p3 lab=vp}
C {iopin.sym} 40 -350 0 0 {name=p4 lab=vn}
C {iopin.sym} 40 -320 0 0 {name=p5 lab=out}
C {iopin.sym} 40 -290 0 0 {name=p6 lab=vcm}
C {iopin.sym} 40 -260 0 0 {name=p7 lab=vss}
T {------------------------------------------------------------------
Input capacitors} 300 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -360 0 0 {name=CINP[99:0] model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -390 0 1 {name=l1 lab=vp}
C {lab_pin.sym} 360 -330 0 1 {name=l2 lab=inp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -360 0 0 {name=CINN[99:0] model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -390 0 1 {name=l3 lab=vn}
C {lab_pin.sym} 660 -330 0 1 {name=l4 lab=inn}
T {100 units of 1 pF (2 fF/um2 on 22.35 um
with the kit's edge growth): Cin/Cf = 100, 40 dB;
top plates on vp and vn, bottom plates on the
electrodes, whose substrate capacitance stays off
the amplifier inputs} 400 -460 0 0 0.2 0.2 {}
T {------------------------------------------------------------------
Feedback capacitors} 300 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -100 0 0 {name=CFR model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -130 0 1 {name=l5 lab=vp}
C {lab_pin.sym} 360 -70 0 1 {name=l6 lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -100 0 0 {name=CFF model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -130 0 1 {name=l7 lab=vn}
C {lab_pin.sym} 660 -70 0 1 {name=l8 lab=out}
T {one unit each at the array centre:
1 pF sets I_sat to 113 fA at 0.35 Hz} 400 -200 0 0 0.2 0.2 {}
T {------------------------------------------------------------------
Dummies} 900 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -360 0 0 {name=CDUM[69:0] model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -390 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 960 -330 0 1 {name=l10 lab=vss}
T {ring and fill of a 16 x 17 array around
the 202 active units, both plates on vss} 1000 -460 0 0 0.2 0.2 {}
