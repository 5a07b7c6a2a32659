v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 0 -30 0 -80 {}
L 4 0 30 0 80 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 -40 50 -40 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vp dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=vn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=vout dir=out}
B 5 -42.5 77.5 -37.5 82.5 {name=ib dir=inout}
T {@symname} 20 -60 0 0 0.2 0.2 {}
T {@name} 20 40 0 0 0.2 0.2 {}
T {+} -55 -40 0 0 0.25 0.25 {}
T {-} -55 20 0 0 0.25 0.25 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {vp} -80 -45 0 0 0.15 0.15 {}
T {vn} -80 15 0 0 0.15 0.15 {}
T {vout} 62 -15 0 0 0.15 0.15 {}
T {ib} -37 65 0 0 0.15 0.15 {}
