v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=iref dir=inout}
L 4 -140 -40 -120 -40 {}
T {iref} -115 -47 0 0 0.25 0.25 {}
B 5 -142.5 37.5 -137.5 42.5 {name=en dir=inout}
L 4 -140 40 -120 40 {}
T {en} -115 33 0 0 0.25 0.25 {}
B 5 137.5 -42.5 142.5 -37.5 {name=ib_ota dir=inout}
L 4 140 -40 120 -40 {}
T {ib_ota} 115 -47 0 1 0.25 0.25 {}
B 5 137.5 37.5 142.5 42.5 {name=ib_drv dir=inout}
L 4 140 40 120 40 {}
T {ib_drv} 115 33 0 1 0.25 0.25 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 5 -77 0 0 0.25 0.25 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} 5 60 0 0 0.25 0.25 {}
T {@symname} -115 -110 0 0 0.3 0.3 {}
T {@name} 125 -110 0 0 0.25 0.25 {}
