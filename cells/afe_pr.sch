v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {afe_pr.sch -- replica-biased pseudo-resistors with settle boost} 0 -1000 0 0 0.5 0.5 {}
T {------------------------------------------------------------------
Ports} 0 -940 0 0 0.3 0.3 {}
C {iopin.sym} 40 -860 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -830 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -800 0 0 {name=p3 lab=vcm}
C {ipin.sym} 40 -770 0 0 {name=p4 lab=settle}
C {iopin.sym} 40 -740 0 0 {name=p5 lab=vp}
C {iopin.sym} 40 -710 0 0 {name=p6 lab=vn}
C {iopin.sym} 40 -680 0 0 {name=p7 lab=out}
C {iopin.sym} 40 -650 0 0 {name=p8 lab=ib}
T {------------------------------------------------------------------
Replica current from ib (20 nA)} 400 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -760 0 0 {name=MREF L=4 W=0.84 nf=1 mult=120 ad='W*0.145' as='W*0.145' pd='W+0.29' ps='W+0.29' model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -790 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 440 -760 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 480 -730 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 480 -760 0 1 {name=l4 lab=vdd}
T {120 fingers of 0.84 um, the unit of every
source below, so the ratios hold over corners;
one finger repeated by mult, each with half a
shared strip, as drawn; VSG 0.75 V at ss, 0 C} 500 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -800 0 0 {name=MSV1 L=4 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -830 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 740 -800 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 780 -770 0 1 {name=l7 lab=sv}
C {lab_pin.sym} 780 -800 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 -700 0 0 {name=MSV2 L=4 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -730 0 1 {name=l9 lab=sv}
C {lab_pin.sym} 740 -700 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 780 -670 0 1 {name=l11 lab=dv}
C {lab_pin.sym} 780 -700 0 1 {name=l12 lab=vdd}
T {two units in series, 1/240 of MREF by area;
the series body effect halves it again,
I_rep about 94 pA} 800 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -800 0 0 {name=MSO1 L=4 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -830 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1040 -800 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1080 -770 0 1 {name=l15 lab=so}
C {lab_pin.sym} 1080 -800 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -700 0 0 {name=MSO2 L=4 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -730 0 1 {name=l17 lab=so}
C {lab_pin.sym} 1040 -700 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1080 -670 0 1 {name=l19 lab=do}
C {lab_pin.sym} 1080 -700 0 1 {name=l20 lab=vdd}
T {same for the out-side replica} 1100 -760 0 0 0.2 0.2 {}
T {------------------------------------------------------------------
Follower sinks} 1300 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -800 0 0 {name=MSKR L=4 W=0.84 nf=1 mult=24 ad='W*0.145' as='W*0.145' pd='W+0.29' ps='W+0.29' model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -830 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1340 -800 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1380 -770 0 1 {name=l23 lab=sink_gate}
C {lab_pin.sym} 1380 -800 0 1 {name=l24 lab=vdd}
T {24 units of MREF, 4 nA} 1400 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -700 0 0 {name=MSKD L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -730 0 1 {name=l25 lab=sink_gate}
C {lab_pin.sym} 1340 -700 0 0 {name=l26 lab=sink_gate}
C {lab_pin.sym} 1380 -670 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1380 -700 0 1 {name=l28 lab=vss}
T {diode, the same device as each sink} 1400 -650 0 0 0.2 0.2 {}
T {------------------------------------------------------------------
Settle boost} 1800 -940 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -800 0 0 {name=MBV L=1 W=0.84 nf=1 mult=100 ad='W*0.145' as='W*0.145' pd='W+0.29' ps='W+0.29' model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -830 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1840 -800 0 0 {name=l30 lab=boost_gate}
C {lab_pin.sym} 1880 -770 0 1 {name=l31 lab=dv}
C {lab_pin.sym} 1880 -800 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -800 0 0 {name=MBO L=1 W=0.84 nf=1 mult=100 ad='W*0.145' as='W*0.145' pd='W+0.29' ps='W+0.29' model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -830 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2140 -800 0 0 {name=l34 lab=boost_gate}
C {lab_pin.sym} 2180 -770 0 1 {name=l35 lab=do}
C {lab_pin.sym} 2180 -800 0 1 {name=l36 lab=vdd}
T {100 fingers of 0.84/1 um on shared diffusion:
700 to 1220 times I_rep over the corners, where
500 to 2000 is enough. L 1 does not track MREF,
but it keeps the drain junction on dv near 2 %
of I_rep at 70 C. Nothing sits in series with
either drain, because the drains ride up to
1.2 V at ss, 0 C with out at 0.75 V} 1900 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -640 0 0 {name=MBU L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -670 0 1 {name=l37 lab=boost_pull}
C {lab_pin.sym} 1840 -640 0 0 {name=l38 lab=settle}
C {lab_pin.sym} 1880 -610 0 1 {name=l39 lab=boost_gate}
C {lab_pin.sym} 1880 -640 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -640 0 0 {name=MBL L=4 W=0.84 nf=1 mult=1 ad='W*0.145' as='W*0.145' pd='W+0.29' ps='W+0.29' model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -670 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1640 -640 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 1680 -610 0 1 {name=l111 lab=boost_pull}
C {lab_pin.sym} 1680 -640 0 1 {name=l112 lab=vdd}
T {release: one unit of MREF (0.17 nA) pulls the
boost gate to vdd through MBU, so the boost
fades over about 2 ms and the gate lines fall
monotonically; L 1 as MBN} 1640 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -640 0 0 {name=MBN L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -670 0 1 {name=l41 lab=boost_gate}
C {lab_pin.sym} 2140 -640 0 0 {name=l42 lab=settle}
C {lab_pin.sym} 2180 -610 0 1 {name=l43 lab=ib}
C {lab_pin.sym} 2180 -640 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -640 0 0 {name=MBP L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -670 0 1 {name=l45 lab=boost_gate}
C {lab_pin.sym} 2340 -640 0 0 {name=l46 lab=settle_b}
C {lab_pin.sym} 2380 -610 0 1 {name=l47 lab=ib}
C {lab_pin.sym} 2380 -640 0 1 {name=l48 lab=vdd}
T {transmission gate to ib while settle is high;
L 1 keeps its leakage into ib under 0.001 % at
70 C, where L 0.15 leaked 7 %} 2200 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -800 0 0 {name=MINP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -830 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2580 -800 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -700 0 0 {name=MINN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -670 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2580 -700 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -580 0 0 {name=MBC L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -610 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2540 -580 0 0 {name=l120 lab=boost_gate}
C {lab_pin.sym} 2580 -550 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 2580 -580 0 1 {name=l122 lab=vss}
T {0.5 pF on the boost gate, so the release
does not rest on the boost's own gate charge} 2600 -540 0 0 0.2 0.2 {}
N 2540 -800 2540 -750 {lab=settle}
N 2540 -750 2540 -700 {lab=settle}
N 2580 -770 2580 -750 {lab=settle_b}
N 2580 -750 2580 -730 {lab=settle_b}
C {lab_pin.sym} 2540 -750 0 0 {name=l53 lab=settle}
C {lab_pin.sym} 2580 -750 0 1 {name=l54 lab=settle_b}
T {minimum inverter for settle_b} 2600 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -800 0 0 {name=MBK L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -830 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2940 -800 0 0 {name=l124 lab=settle}
C {lab_pin.sym} 2980 -770 0 1 {name=l125 lab=boost_clamp}
C {lab_pin.sym} 2980 -800 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -700 0 0 {name=MBD L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 -730 0 1 {name=l127 lab=boost_clamp}
C {lab_pin.sym} 2940 -700 0 0 {name=l128 lab=boost_gate}
C {lab_pin.sym} 2980 -670 0 1 {name=l129 lab=boost_gate}
C {lab_pin.sym} 2980 -700 0 1 {name=l130 lab=vdd}
T {clamp: while settle is low the boost gate stays
within a PMOS threshold of vdd, so the boost can
never turn fully on. The clamp itself carries
0.2 nA at most, early in the release. Without it
the channel's operating point fell back to true
gmin stepping at ss and ff} 3000 -900 0 0 0.2 0.2 {}
T {------------------------------------------------------------------
vcm-side replica loop} 400 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -280 0 0 {name=MRV[93:0] L=3 W=0.5 nf=1 mult=2 ad='W*0.145' as='W*0.145' pd='W+0.29' ps='W+0.29' model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -250 0 1 {name=l55 lab=vcm}
C {lab_pin.sym} 520 -280 0 1 {name=l56 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 700 -380 0 0 {name=MSFV L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -410 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 720 -380 0 1 {name=l58 lab=vcm}
N 520 -440 520 -380 {lab=dv}
N 520 -380 520 -310 {lab=dv}
N 520 -380 680 -380 {lab=dv}
C {lab_pin.sym} 520 -440 0 1 {name=l59 lab=dv}
N 720 -350 720 -220 {lab=gv}
N 720 -220 440 -220 {lab=gv}
N 440 -220 440 -280 {lab=gv}
N 440 -280 480 -280 {lab=gv}
N 720 -220 820 -220 {lab=gv}
C {lab_pin.sym} 440 -280 0 0 {name=l60 lab=gv}
C {sky130_fd_pr/nfet_01v8.sym} 800 -190 0 0 {name=MSKV L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -190 0 0 {name=l61 lab=sink_gate}
C {lab_pin.sym} 820 -160 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 820 -190 0 1 {name=l63 lab=vss}
T {vcm pocket: 94 units of two 0.5 um fingers,
L 3, on shared drains. R = 2 UT / I_sat with
I_sat = I_rep / (188 x 20/3) less the L effect.
L 3 against L 2 narrows the corner spread
from 2.16 to 1.9; drain leakage 5.7 % of
I_rep at 70 C} 260 -200 0 0 0.2 0.2 {}
T {follower, body on vcm, W/L 4: VGS 0.3 to
0.5 V at 4 nA, so the replica's VDS stays
above 240 mV at every corner} 760 -480 0 0 0.2 0.2 {}
T {sink to vss, 4 nA (at most 5 nA)} 840 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -340 0 0 {name=MDSV L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -370 0 1 {name=l64 lab=dv}
C {lab_pin.sym} 940 -340 0 0 {name=l65 lab=settle}
C {lab_pin.sym} 980 -310 0 1 {name=l66 lab=gv}
C {lab_pin.sym} 980 -340 0 1 {name=l67 lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -340 0 0 {name=MDPV L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -370 0 1 {name=l68 lab=dv}
C {lab_pin.sym} 1080 -340 0 0 {name=l69 lab=settle_b}
C {lab_pin.sym} 1120 -310 0 1 {name=l70 lab=gv}
C {lab_pin.sym} 1120 -340 0 1 {name=l71 lab=vdd}
T {shorts the follower while settle is high.
The boosted replica then runs diode-connected,
with no loop to compensate at 1000 times its
gm, and its drain stays 0.45 V below vdd at
ss, 0 C with out at 0.75 V} 940 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -220 0 0 {name=CDV model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -250 0 1 {name=l72 lab=dv}
C {lab_pin.sym} 1000 -190 0 1 {name=l73 lab=vcm}
T {0.24 pF on the drain node, so the loop's
unity gain sits well below the gate-line pole} 1040 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -110 0 0 {name=CCV model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 -140 0 1 {name=l115 lab=gv}
C {lab_pin.sym} 1160 -80 0 1 {name=l116 lab=dv}
T {1 pF across the follower keeps the loop's
phase margin at every boost current, so the
short may open while the boost still runs} 1200 -110 0 0 0.2 0.2 {}
T {------------------------------------------------------------------
out-side replica loop} 1400 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -280 0 0 {name=MRO[93:0] L=3 W=0.5 nf=1 mult=2 ad='W*0.145' as='W*0.145' pd='W+0.29' ps='W+0.29' model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -250 0 1 {name=l74 lab=out}
C {lab_pin.sym} 1520 -280 0 1 {name=l75 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -380 0 0 {name=MSFO L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -410 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1720 -380 0 1 {name=l77 lab=out}
N 1520 -440 1520 -380 {lab=do}
N 1520 -380 1520 -310 {lab=do}
N 1520 -380 1680 -380 {lab=do}
C {lab_pin.sym} 1520 -440 0 1 {name=l78 lab=do}
N 1720 -350 1720 -220 {lab=go}
N 1720 -220 1440 -220 {lab=go}
N 1440 -220 1440 -280 {lab=go}
N 1440 -280 1480 -280 {lab=go}
N 1720 -220 1820 -220 {lab=go}
C {lab_pin.sym} 1440 -280 0 0 {name=l79 lab=go}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -190 0 0 {name=MSKO L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -190 0 0 {name=l80 lab=sink_gate}
C {lab_pin.sym} 1820 -160 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1820 -190 0 1 {name=l82 lab=vss}
T {out pocket: the same array with source and
well at out, so go rides one replica VGS
above out} 1260 -170 0 0 0.2 0.2 {}
T {follower, body on out, as MSFV} 1760 -480 0 0 0.2 0.2 {}
T {sink to vss, as MSKV} 1840 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -340 0 0 {name=MDSO L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -370 0 1 {name=l83 lab=do}
C {lab_pin.sym} 1940 -340 0 0 {name=l84 lab=settle}
C {lab_pin.sym} 1980 -310 0 1 {name=l85 lab=go}
C {lab_pin.sym} 1980 -340 0 1 {name=l86 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -340 0 0 {name=MDPO L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -370 0 1 {name=l87 lab=do}
C {lab_pin.sym} 2080 -340 0 0 {name=l88 lab=settle_b}
C {lab_pin.sym} 2120 -310 0 1 {name=l89 lab=go}
C {lab_pin.sym} 2120 -340 0 1 {name=l90 lab=vdd}
T {follower short, as MDSV and MDPV} 1940 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -220 0 0 {name=CDO model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -250 0 1 {name=l91 lab=do}
C {lab_pin.sym} 2000 -190 0 1 {name=l92 lab=out}
T {as CDV, returned to out} 2040 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 -110 0 0 {name=CCO model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 2160 -140 0 1 {name=l117 lab=go}
C {lab_pin.sym} 2160 -80 0 1 {name=l118 lab=do}
T {as CCV} 2200 -120 0 0 0.2 0.2 {}
T {------------------------------------------------------------------
Pseudo-resistors} 400 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 80 0 0 {name=MRA L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 50 0 1 {name=l93 lab=vcm}
C {lab_pin.sym} 440 80 0 0 {name=l94 lab=gv}
C {lab_pin.sym} 480 110 0 1 {name=l95 lab=mr}
C {lab_pin.sym} 480 80 0 1 {name=l96 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MRB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 170 0 1 {name=l97 lab=mr}
C {lab_pin.sym} 440 200 0 0 {name=l98 lab=gv}
C {lab_pin.sym} 480 230 0 1 {name=l99 lab=vp}
C {lab_pin.sym} 480 200 0 1 {name=l100 lab=vcm}
T {PR_r, vp to vcm: one long device a half,
no inner diffusion; L 20 um is the kit's longest bin} 500 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 80 0 0 {name=MFA L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 50 0 1 {name=l101 lab=vn}
C {lab_pin.sym} 1040 80 0 0 {name=l102 lab=gv}
C {lab_pin.sym} 1080 110 0 1 {name=l103 lab=mf}
C {lab_pin.sym} 1080 80 0 1 {name=l104 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 1060 200 0 0 {name=MFB L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 170 0 1 {name=l105 lab=mf}
C {lab_pin.sym} 1040 200 0 0 {name=l106 lab=go}
C {lab_pin.sym} 1080 230 0 1 {name=l107 lab=out}
C {lab_pin.sym} 1080 200 0 1 {name=l108 lab=out}
T {PR_f, vn to out: the vn half in the vcm pocket,
the out half in the out pocket with its gate on go} 1100 130 0 0 0.2 0.2 {}
