v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {afe_pr.sch -- replica-biased pseudo-resistors with settle boost} 0 -760 0 0 0.5 0.5 {}
T {------------------------------------------------------------------
Ports} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} 40 -620 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -590 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -560 0 0 {name=p3 lab=vcm}
C {ipin.sym} 40 -530 0 0 {name=p4 lab=settle}
C {iopin.sym} 40 -500 0 0 {name=p5 lab=vp}
C {iopin.sym} 40 -470 0 0 {name=p6 lab=vn}
C {iopin.sym} 40 -440 0 0 {name=p7 lab=out}
C {iopin.sym} 40 -410 0 0 {name=p8 lab=ib}
T {------------------------------------------------------------------
Replica current from ib (20 nA)} 400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -560 0 0 {name=MREF L=4 W=100.8 nf=120 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -590 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 440 -560 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 480 -530 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 480 -560 0 1 {name=l4 lab=vdd}
T {120 fingers of 0.84 um, the unit of the
replica sources, so the ratio holds over corners;
VSG 0.75 V at ss, 0 C} 500 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -600 0 0 {name=MSV1 L=4 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -630 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 740 -600 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 780 -570 0 1 {name=l7 lab=sv}
C {lab_pin.sym} 780 -600 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 -500 0 0 {name=MSV2 L=4 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -530 0 1 {name=l9 lab=sv}
C {lab_pin.sym} 740 -500 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 780 -470 0 1 {name=l11 lab=gv}
C {lab_pin.sym} 780 -500 0 1 {name=l12 lab=vdd}
T {two units in series, 1/240 of MREF by area;
the series body effect halves it again,
I_rep about 95 pA} 800 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -600 0 0 {name=MSO1 L=4 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -630 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1040 -600 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1080 -570 0 1 {name=l15 lab=so}
C {lab_pin.sym} 1080 -600 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -500 0 0 {name=MSO2 L=4 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -530 0 1 {name=l17 lab=so}
C {lab_pin.sym} 1040 -500 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1080 -470 0 1 {name=l19 lab=go}
C {lab_pin.sym} 1080 -500 0 1 {name=l20 lab=vdd}
T {same for the out-side replica} 1100 -560 0 0 0.2 0.2 {}
T {------------------------------------------------------------------
Settle boost} 1400 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -600 0 0 {name=MBV L=1 W=360 nf=36 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -630 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1440 -600 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1480 -570 0 1 {name=l23 lab=bv}
C {lab_pin.sym} 1480 -600 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -500 0 0 {name=MNV L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -530 0 1 {name=l25 lab=bv}
C {lab_pin.sym} 1440 -500 0 0 {name=l26 lab=settle}
C {lab_pin.sym} 1480 -470 0 1 {name=l27 lab=gv}
C {lab_pin.sym} 1480 -500 0 1 {name=l28 lab=vss}
T {about 100 nA, 1000 times I_rep, while settle is high} 1500 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -600 0 0 {name=MBO L=1 W=360 nf=36 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -630 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1740 -600 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 1780 -570 0 1 {name=l31 lab=bo}
C {lab_pin.sym} 1780 -600 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -500 0 0 {name=MNO L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -530 0 1 {name=l33 lab=bo}
C {lab_pin.sym} 1740 -500 0 0 {name=l34 lab=settle}
C {lab_pin.sym} 1780 -470 0 1 {name=l35 lab=go}
C {lab_pin.sym} 1780 -500 0 1 {name=l36 lab=vss}
T {minimum switch, little charge on the gate nodes} 1500 -440 0 0 0.2 0.2 {}
T {------------------------------------------------------------------
Replicas} 400 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -200 0 0 {name=MRV[87:0] L=2 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=l37 lab=gv}
C {lab_pin.sym} 440 -200 0 0 {name=l38 lab=gv}
C {lab_pin.sym} 480 -170 0 1 {name=l39 lab=vcm}
C {lab_pin.sym} 480 -200 0 1 {name=l40 lab=vcm}
T {vcm pocket: 88 units of two 0.5 um fingers on one drain.
Fingers are L/10 of an element half, so R = 2 UT / I_sat
with I_sat = I_rep / 176 less the L effect; the shared drains
keep their leakage under 3 % of I_rep at 70 C} 500 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -200 0 0 {name=MRO[87:0] L=2 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -230 0 1 {name=l41 lab=go}
C {lab_pin.sym} 1040 -200 0 0 {name=l42 lab=go}
C {lab_pin.sym} 1080 -170 0 1 {name=l43 lab=out}
C {lab_pin.sym} 1080 -200 0 1 {name=l44 lab=out}
T {out pocket: the same array with source and well at out,
so go rides one replica VGS above out} 1100 -280 0 0 0.2 0.2 {}
T {------------------------------------------------------------------
Pseudo-resistors} 400 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 40 0 0 {name=MRA L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 10 0 1 {name=l45 lab=vcm}
C {lab_pin.sym} 440 40 0 0 {name=l46 lab=gv}
C {lab_pin.sym} 480 70 0 1 {name=l47 lab=mr}
C {lab_pin.sym} 480 40 0 1 {name=l48 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 460 160 0 0 {name=MRB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 130 0 1 {name=l49 lab=mr}
C {lab_pin.sym} 440 160 0 0 {name=l50 lab=gv}
C {lab_pin.sym} 480 190 0 1 {name=l51 lab=vp}
C {lab_pin.sym} 480 160 0 1 {name=l52 lab=vcm}
T {PR_r, vp to vcm: one long device a half,
no inner diffusion; L 20 um is the kit's longest bin} 500 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 40 0 0 {name=MFA L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 10 0 1 {name=l53 lab=vn}
C {lab_pin.sym} 1040 40 0 0 {name=l54 lab=gv}
C {lab_pin.sym} 1080 70 0 1 {name=l55 lab=mf}
C {lab_pin.sym} 1080 40 0 1 {name=l56 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 1060 160 0 0 {name=MFB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 130 0 1 {name=l57 lab=mf}
C {lab_pin.sym} 1040 160 0 0 {name=l58 lab=go}
C {lab_pin.sym} 1080 190 0 1 {name=l59 lab=out}
C {lab_pin.sym} 1080 160 0 1 {name=l60 lab=out}
T {PR_f, vn to out: the vn half in the vcm pocket,
the out half in the out pocket with its gate on go} 1100 90 0 0 0.2 0.2 {}
