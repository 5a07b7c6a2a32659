v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 120 80 120 {}
L 4 -80 -40 -80 120 {}
L 4 80 -40 80 120 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vdd dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=vss dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vcm dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=settle dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vp dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vn dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=out dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=ib dir=inout}
T {vdd} -75 -26 0 0 0.2 0.2 {}
T {ib} -75 -6 0 0 0.2 0.2 {}
T {vcm} -75 14 0 0 0.2 0.2 {}
T {settle} -75 34 0 0 0.2 0.2 {}
T {vss} -75 94 0 0 0.2 0.2 {}
T {vp} 75 -6 0 1 0.2 0.2 {}
T {vn} 75 14 0 1 0.2 0.2 {}
T {out} 75 34 0 1 0.2 0.2 {}
T {@symname} -70 -65 0 0 0.3 0.3 {}
T {@name} -70 125 0 0 0.2 0.2 {}
