v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 -80 80 {}
L 4 -80 -80 80 0 {}
L 4 -80 80 80 0 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=inout}
L 4 -100 -50 -80 -50 {}
T {+ inp} -75 -58 0 0 0.25 0.25 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=inout}
L 4 -100 -20 -80 -20 {}
T {- inn} -75 -28 0 0 0.25 0.25 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=inout}
L 4 100 0 80 0 {}
T {out} 84 -22 0 0 0.25 0.25 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ib dir=inout}
L 4 -100 20 -80 20 {}
T {ib} -75 12 0 0 0.25 0.25 {}
B 5 -102.5 47.5 -97.5 52.5 {name=en dir=inout}
L 4 -100 50 -80 50 {}
T {en} -75 42 0 0 0.25 0.25 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -40 {}
T {vdd} 5 -95 0 0 0.25 0.25 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 40 {}
T {vss} 5 60 0 0 0.25 0.25 {}
T {@symname} -80 -120 0 0 0.3 0.3 {}
T {@name} 40 -60 0 0 0.25 0.25 {}
