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
C {ipin.sym} 0 -220 0 0 {name=p5 lab=bias}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=M4 L=8 W=4 nf=1 mult=100 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l13 lab=out}
C {lab_pin.sym} 680 150 0 0 {name=l14 lab=bias}
C {lab_pin.sym} 720 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 150 0 1 {name=l16 lab=vss}
T {sink, 100 units of the afe_bias diode unit
at 10 nA each: 1.0 uA, margin 200 mV at
out 0.25 V, ss, 0 C} 660 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M5 L=1 W=100 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 680 -100 0 0 {name=l18 lab=in}
C {lab_pin.sym} 720 -70 0 1 {name=l19 lab=out}
C {lab_pin.sym} 720 -100 0 1 {name=l20 lab=out}
T {follower, body on out, W/L 100: VGS 0.48
V and pole 0.8 MHz at ss, 0 C} 660 -55 0 0 0.2 0.2 {}
