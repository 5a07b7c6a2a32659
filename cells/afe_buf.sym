v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {afe_buf.sym -- symbol of the source-follower buffer} -120 -90 0 0 0.2 0.2 {hide=instance}
L 4 -120 -50 120 -50 {}
L 4 -120 50 120 50 {}
L 4 -120 -50 -120 50 {}
L 4 120 -50 120 50 {}
B 5 -142.5 -32.5 -137.5 -27.5 {name=vdd dir=inout}
L 4 -140 -30 -120 -30 {}
T {vdd} -115 -36 0 0 0.2 0.2 {}
B 5 -142.5 -12.5 -137.5 -7.5 {name=vss dir=inout}
L 4 -140 -10 -120 -10 {}
T {vss} -115 -16 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=in dir=in}
L 4 -140 10 -120 10 {}
T {in} -115 4 0 0 0.2 0.2 {}
B 5 137.5 -32.5 142.5 -27.5 {name=out dir=out}
L 4 120 -30 140 -30 {}
T {out} 115 -36 0 1 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=bias dir=in}
L 4 -140 30 -120 30 {}
T {bias} -115 24 0 0 0.2 0.2 {}
T {@symname} -110 55 0 0 0.3 0.3 {}
T {@name} -120 -70 0 0 0.2 0.2 {}
