v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {afe_buf.sch -- NMOS source follower into the ADC load} -40 -420 0 0 0.4 0.4 {}
C {iopin.sym} 0 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -310 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -280 0 0 {name=p3 lab=in}
C {opin.sym} 0 -250 0 0 {name=p4 lab=out}
C {ipin.sym} 0 -220 0 0 {name=p5 lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M1 L=2 W=1000 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 280 -100 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 320 -130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=vdd}
T {reference diode, W/L 500: VSG 0.82 V at
0.25 uA, ss, 0 C (limit 0.85 V)} 260 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M2 L=2 W=1000 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l5 lab=sink_gate}
C {lab_pin.sym} 680 -100 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 720 -130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 720 -100 0 1 {name=l8 lab=vdd}
T {turn-round, a copy of M1. L 2 keeps its
VSD error under 2 %} 660 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=M3 L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l9 lab=sink_gate}
C {lab_pin.sym} 680 150 0 0 {name=l10 lab=sink_gate}
C {lab_pin.sym} 720 180 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 150 0 1 {name=l12 lab=vss}
T {diode, one sink unit at 0.25 uA} 660 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=M4A,M4B,M4C,M4D L=4 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1080 150 0 0 {name=l14 lab=sink_gate}
C {lab_pin.sym} 1120 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1120 150 0 1 {name=l16 lab=vss}
T {sink, 4 units, W/L 5 in weak inversion:
margin 209 mV at out 0.25 V, ss, 0 C.
Named singly because ngspice cannot
probe a bracketed name} 1060 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M5 L=1 W=100 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1080 -100 0 0 {name=l18 lab=in}
C {lab_pin.sym} 1120 -70 0 1 {name=l19 lab=out}
C {lab_pin.sym} 1120 -100 0 1 {name=l20 lab=out}
T {follower, body on out, W/L 100: VGS 0.48
V and pole 0.8 MHz at ss, 0 C} 1060 -55 0 0 0.2 0.2 {}
