v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {afe_bias.sch -- NMOS Wilson bias distribution} -40 -420 0 0 0.4 0.4 {}
C {iopin.sym} 0 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -310 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -280 0 0 {name=p3 lab=iref}
C {opin.sym} 0 -250 0 0 {name=p4 lab=ib_ota}
C {opin.sym} 0 -220 0 0 {name=p5 lab=ib_pr}
C {opin.sym} 0 -190 0 0 {name=p6 lab=bias_buf}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M1 L=4 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 280 -100 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 320 -70 0 1 {name=l3 lab=middle}
C {lab_pin.sym} 320 -100 0 1 {name=l4 lab=vss}
T {input diode at the output fingers and
density, so M2 sees the VDS of M4} 260 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M2[9:0] L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l5 lab=middle}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=bias_buf}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=vss}
T {input, 10 units of 10 nA, W/L 0.5 and 32
um2 each: weak inversion} 260 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M3 L=4 W=24 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l9 lab=ib_ota}
C {lab_pin.sym} 680 -100 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 720 -70 0 1 {name=l11 lab=bias_buf}
C {lab_pin.sym} 720 -100 0 1 {name=l12 lab=vss}
T {ib_ota output, 12 fingers of 10 nA:
0.12 uA into the OTA reference} 660 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M4[11:0] L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l13 lab=bias_buf}
C {lab_pin.sym} 680 100 0 0 {name=l14 lab=bias_buf}
C {lab_pin.sym} 720 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l16 lab=vss}
T {ib_ota diode, 12 units: closes the
Wilson loop, bias_buf 0.48 V at ss, 0 C} 660 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=M7 L=4 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l25 lab=ib_pr}
C {lab_pin.sym} 1480 -100 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 1520 -70 0 1 {name=l27 lab=foot_pr}
C {lab_pin.sym} 1520 -100 0 1 {name=l28 lab=vss}
T {ib_pr output, 2 fingers: under 3 pA of
leakage at 70 C against 20 nA} 1460 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M8[1:0] L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l29 lab=foot_pr}
C {lab_pin.sym} 1480 100 0 0 {name=l30 lab=bias_buf}
C {lab_pin.sym} 1520 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l32 lab=vss}
T {ib_pr, 2 units (64 um2): 1.1 % sigma
against iref, tt, 30 samples} 1460 145 0 0 0.2 0.2 {}
T {vdd carries no current. ib_ota carries the Wilson feedback, so with ib_ota unloaded every output collapses. bias_buf is the diode line itself, the gate of the buffer's sink at the density of M4, so no turn-round is needed. iref sits near 1.08 V at ss, 0 C, so the reference source needs 0.54 V of headroom there.} 300 260 0 0 0.25 0.25 {}
