v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {afe_bias.sym -- symbol of the NMOS Wilson bias distribution} -120 -80 0 0 0.2 0.2 {hide=instance}
L 4 -120 -40 120 -40 {}
L 4 -120 40 120 40 {}
L 4 -120 -40 -120 40 {}
L 4 120 -40 120 40 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vdd dir=inout}
L 4 -140 -20 -120 -20 {}
T {vdd} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vss dir=inout}
L 4 -140 0 -120 0 {}
T {vss} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=iref dir=in}
L 4 -140 20 -120 20 {}
T {iref} -115 14 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=ib_ota dir=out}
L 4 120 -20 140 -20 {}
T {ib_ota} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=ib_pr dir=out}
L 4 120 0 140 0 {}
T {ib_pr} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=bias_buf dir=out}
L 4 120 20 140 20 {}
T {bias_buf} 115 14 0 1 0.2 0.2 {}
T {@symname} -110 45 0 0 0.3 0.3 {}
T {@name} -120 -60 0 0 0.2 0.2 {}
