v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {afe_ota.sch -- two-stage Miller OTA with PMOS input pair} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -380 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -380 0 0 {name=p3 lab=vp}
C {ipin.sym} -380 -350 0 0 {name=p4 lab=vn}
C {opin.sym} -380 -320 0 0 {name=p5 lab=vout}
C {iopin.sym} -380 -290 0 0 {name=p6 lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M8 L=1 W=200 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=ib}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {W/L 200: VSG 0.81 V at 0.12 uA, ss, 0 C} 150 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M5 L=1 W=5000 nf=500 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 820 -270 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 780 -300 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 820 -300 0 1 {name=l8 lab=vdd}
T {25 x M8: 3.0 uA tail, VSD 0.31 V at ss, 0 C} 950 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M7 L=1 W=800 nf=80 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1620 -270 0 1 {name=l10 lab=vout}
C {lab_pin.sym} 1580 -300 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 1620 -300 0 1 {name=l12 lab=vdd}
T {4 x M8: 0.48 uA, VSD 0.29 V at the swing top, ss, 0 C} 1750 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M1 L=2 W=4000 nf=400 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 20 -90 0 1 {name=l14 lab=mirror}
C {lab_pin.sym} -20 -120 0 0 {name=l15 lab=vn}
C {lab_pin.sym} 20 -120 0 1 {name=l16 lab=tail}
T {W/L 2000 at L 2, 8000 um2: gm/Id 22, half the flicker of L 1 for 17 pF on vp and vn} 150 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -120 0 0 {name=M2 L=2 W=4000 nf=400 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 820 -90 0 1 {name=l18 lab=stage1}
C {lab_pin.sym} 780 -120 0 0 {name=l19 lab=vp}
C {lab_pin.sym} 820 -120 0 1 {name=l20 lab=tail}
T {W/L 2000 at L 2, 8000 um2: gm/Id 22, half the flicker of L 1 for 17 pF on vp and vn} 950 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3A L=20 W=17.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l101 lab=mirror}
C {lab_pin.sym} 20 90 0 1 {name=l102 lab=mirror_1}
C {lab_pin.sym} -20 60 0 0 {name=l103 lab=mirror}
C {lab_pin.sym} 20 60 0 1 {name=l104 lab=vss}
T {load unit 350 um2, L 20 (kit maximum): 7 in series for flicker, W/L 0.125 keeps the pair's margin} 150 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=M3B L=20 W=17.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l105 lab=mirror_1}
C {lab_pin.sym} 20 210 0 1 {name=l106 lab=mirror_2}
C {lab_pin.sym} -20 180 0 0 {name=l107 lab=mirror}
C {lab_pin.sym} 20 180 0 1 {name=l108 lab=vss}
T {load unit 350 um2, L 20 (kit maximum): 7 in series for flicker, W/L 0.125 keeps the pair's margin} 150 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3C L=20 W=17.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l109 lab=mirror_2}
C {lab_pin.sym} 20 330 0 1 {name=l110 lab=mirror_3}
C {lab_pin.sym} -20 300 0 0 {name=l111 lab=mirror}
C {lab_pin.sym} 20 300 0 1 {name=l112 lab=vss}
T {load unit 350 um2, L 20 (kit maximum): 7 in series for flicker, W/L 0.125 keeps the pair's margin} 150 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M3D L=20 W=17.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l113 lab=mirror_3}
C {lab_pin.sym} 20 450 0 1 {name=l114 lab=mirror_4}
C {lab_pin.sym} -20 420 0 0 {name=l115 lab=mirror}
C {lab_pin.sym} 20 420 0 1 {name=l116 lab=vss}
T {load unit 350 um2, L 20 (kit maximum): 7 in series for flicker, W/L 0.125 keeps the pair's margin} 150 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=M3E L=20 W=17.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l117 lab=mirror_4}
C {lab_pin.sym} 20 570 0 1 {name=l118 lab=mirror_5}
C {lab_pin.sym} -20 540 0 0 {name=l119 lab=mirror}
C {lab_pin.sym} 20 540 0 1 {name=l120 lab=vss}
T {load unit 350 um2, L 20 (kit maximum): 7 in series for flicker, W/L 0.125 keeps the pair's margin} 150 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M3F L=20 W=17.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l121 lab=mirror_5}
C {lab_pin.sym} 20 690 0 1 {name=l122 lab=mirror_6}
C {lab_pin.sym} -20 660 0 0 {name=l123 lab=mirror}
C {lab_pin.sym} 20 660 0 1 {name=l124 lab=vss}
T {load unit 350 um2, L 20 (kit maximum): 7 in series for flicker, W/L 0.125 keeps the pair's margin} 150 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M3G L=20 W=17.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l125 lab=mirror_6}
C {lab_pin.sym} 20 810 0 1 {name=l126 lab=vss}
C {lab_pin.sym} -20 780 0 0 {name=l127 lab=mirror}
C {lab_pin.sym} 20 780 0 1 {name=l128 lab=vss}
T {load unit 350 um2, L 20 (kit maximum): 7 in series for flicker, W/L 0.125 keeps the pair's margin} 150 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M4A L=20 W=17.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l129 lab=stage1}
C {lab_pin.sym} 820 90 0 1 {name=l130 lab=stage1_1}
C {lab_pin.sym} 780 60 0 0 {name=l131 lab=mirror}
C {lab_pin.sym} 820 60 0 1 {name=l132 lab=vss}
T {load unit 350 um2, L 20 (kit maximum): 7 in series for flicker, W/L 0.125 keeps the pair's margin} 950 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 180 0 0 {name=M4B L=20 W=17.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l133 lab=stage1_1}
C {lab_pin.sym} 820 210 0 1 {name=l134 lab=stage1_2}
C {lab_pin.sym} 780 180 0 0 {name=l135 lab=mirror}
C {lab_pin.sym} 820 180 0 1 {name=l136 lab=vss}
T {load unit 350 um2, L 20 (kit maximum): 7 in series for flicker, W/L 0.125 keeps the pair's margin} 950 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M4C L=20 W=17.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l137 lab=stage1_2}
C {lab_pin.sym} 820 330 0 1 {name=l138 lab=stage1_3}
C {lab_pin.sym} 780 300 0 0 {name=l139 lab=mirror}
C {lab_pin.sym} 820 300 0 1 {name=l140 lab=vss}
T {load unit 350 um2, L 20 (kit maximum): 7 in series for flicker, W/L 0.125 keeps the pair's margin} 950 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 420 0 0 {name=M4D L=20 W=17.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l141 lab=stage1_3}
C {lab_pin.sym} 820 450 0 1 {name=l142 lab=stage1_4}
C {lab_pin.sym} 780 420 0 0 {name=l143 lab=mirror}
C {lab_pin.sym} 820 420 0 1 {name=l144 lab=vss}
T {load unit 350 um2, L 20 (kit maximum): 7 in series for flicker, W/L 0.125 keeps the pair's margin} 950 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 540 0 0 {name=M4E L=20 W=17.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 510 0 1 {name=l145 lab=stage1_4}
C {lab_pin.sym} 820 570 0 1 {name=l146 lab=stage1_5}
C {lab_pin.sym} 780 540 0 0 {name=l147 lab=mirror}
C {lab_pin.sym} 820 540 0 1 {name=l148 lab=vss}
T {load unit 350 um2, L 20 (kit maximum): 7 in series for flicker, W/L 0.125 keeps the pair's margin} 950 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=M4F L=20 W=17.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l149 lab=stage1_5}
C {lab_pin.sym} 820 690 0 1 {name=l150 lab=stage1_6}
C {lab_pin.sym} 780 660 0 0 {name=l151 lab=mirror}
C {lab_pin.sym} 820 660 0 1 {name=l152 lab=vss}
T {load unit 350 um2, L 20 (kit maximum): 7 in series for flicker, W/L 0.125 keeps the pair's margin} 950 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=M4G L=20 W=17.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l153 lab=stage1_6}
C {lab_pin.sym} 820 810 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 780 780 0 0 {name=l155 lab=mirror}
C {lab_pin.sym} 820 780 0 1 {name=l156 lab=vss}
T {load unit 350 um2, L 20 (kit maximum): 7 in series for flicker, W/L 0.125 keeps the pair's margin} 950 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=M6 L=20 W=0.95 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l61 lab=vout}
C {lab_pin.sym} 1620 90 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1580 60 0 0 {name=l63 lab=stage1}
C {lab_pin.sym} 1620 60 0 1 {name=l64 lab=vss}
T {0.48 uA at the mirror VGS: stage1 within 10 mV of mirror} 1750 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 260 0 0 {name=R1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 230 0 1 {name=l65 lab=stage1}
C {lab_pin.sym} 1600 290 0 1 {name=l66 lab=comp}
C {lab_pin.sym} 1580 260 0 0 {name=l67 lab=vss}
T {Rz 200 kohm, 0.6 / gm6: right half-plane zero pushed to 0.4 MHz} 1750 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 420 0 0 {name=C1 model=cap_mim_m3_1 W=38.6 L=38.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 390 0 1 {name=l68 lab=comp}
C {lab_pin.sym} 1600 450 0 1 {name=l69 lab=vout}
T {Cc 3.0 pF: GBW 1.7 MHz} 1750 410 0 0 0.2 0.2 {}
