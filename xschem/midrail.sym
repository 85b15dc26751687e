v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=inout}
L 4 -120 0 -100 0 {}
T {en} -95 -7 0 0 0.25 0.25 {}
B 5 117.5 -2.5 122.5 2.5 {name=vmid dir=inout}
L 4 120 0 100 0 {}
T {vmid} 95 -7 0 1 0.25 0.25 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 5 -57 0 0 0.25 0.25 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 80 0 60 {}
T {vss} 5 40 0 0 0.25 0.25 {}
T {@symname} -95 -90 0 0 0.3 0.3 {}
T {@name} 105 -90 0 0 0.25 0.25 {}
