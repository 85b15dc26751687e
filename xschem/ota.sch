v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascoded current-mirror OTA} -1000 -680 0 0 0.5 0.5 {}
T {Bias diode for the 2 uA sink,
lvt so the tail keeps
headroom at 1.62 V} -430 -640 0 0 0.25 0.25 {}
T {Tail, four separate 16/1 units of 4 uA.
The 16 uA halve the mirrors' flicker referred to the input,
because the pair is in weak inversion and the mirrors are not} -100 -640 0 0 0.25 0.25 {}
T {Input pair 80/3.2 (256 um2)
for flicker noise, wells on
the tail} -150 -160 0 0 0.25 0.25 {}
T {Mirrors 20/20 nfet and 80/10 pfet, long for low gm
so that their flicker stays below the pair's} -330 440 0 0 0.25 0.25 {}
T {Cascodes at L = 2, wide enough
to stay saturated at 8 uA
with a slow pfet at 85 C} 600 -110 0 0 0.25 0.25 {}
T {Cascode gates from long diodes
at 1 uA. M12 is 0.84 wide so that pcas
leaves the pfet cascode 0.3 V above
the output on the fs corner at 85 C} -900 440 0 0 0.25 0.25 {}
T {Enable inverter and clamps,
L = 0.5 for low leakage at ff_hot} 840 -640 0 0 0.25 0.25 {}
T {Wire-load estimates} 860 130 0 0 0.25 0.25 {}
C {devices/iopin.sym} -1100 -440 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -1100 -400 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 760 -10 0 1 {name=p7 lab=out}
C {devices/iopin.sym} -1100 -360 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -1100 -320 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -1100 -520 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -1100 400 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -420 0 0 {name=MB
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -420 0 0 {name=MT1
L=1
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -420 0 0 {name=MT2
L=1
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -420 0 0 {name=MT3
L=1
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -420 0 0 {name=MT4
L=1
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -260 -220 0 0 {name=M1
L=3.2
W=80
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -220 0 1 {name=M2
L=3.2
W=80
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -260 300 0 0 {name=M3
L=20
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 260 300 0 1 {name=M4
L=20
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -480 300 0 1 {name=M5
L=20
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=M6
L=20
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -520 160 0 0 {name=M5C
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 1 {name=M6C
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -480 -300 0 1 {name=M7
L=10
W=80
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -300 0 0 {name=M8
L=10
W=80
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -520 -180 0 0 {name=M7C
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -180 0 1 {name=M8C
L=2
W=32
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -820 -300 0 0 {name=M9
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -780 300 0 1 {name=M10
L=14
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -700 300 0 0 {name=M11
L=14
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -180 0 0 {name=M12
L=6
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -300 0 0 {name=M13
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -160 0 0 {name=M14
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M15
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 0 {name=M16
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -300 0 0 {name=M17
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 20 0 0 {name=M18
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/capa.sym} 640 20 0 0 {name=C1
m=1
value=5f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 900 270 0 0 {name=C2
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1020 270 0 0 {name=C3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1140 270 0 0 {name=C4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 1260 270 0 0 {name=C5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} -400 -370 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_wire.sym} 60 -350 0 0 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 280 -220 0 1 {name=l4 sig_type=std_logic lab=inp}
C {devices/lab_wire.sym} -240 0 0 0 {name=l5 sig_type=std_logic lab=d1}
C {devices/lab_wire.sym} 240 0 0 1 {name=l6 sig_type=std_logic lab=d2}
C {devices/lab_wire.sym} -500 -240 0 0 {name=l7 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} -500 -180 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} -500 0 0 0 {name=l9 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -500 160 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -500 230 0 0 {name=l11 sig_type=std_logic lab=s5}
C {devices/lab_wire.sym} 500 -240 0 1 {name=l12 sig_type=std_logic lab=s8}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -180 0 1 {name=l14 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 500 160 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 160 0 1 {name=l16 sig_type=std_logic lab=ncas}
C {devices/lab_wire.sym} 500 230 0 1 {name=l17 sig_type=std_logic lab=s6}
C {devices/lab_pin.sym} -840 -300 0 0 {name=l18 sig_type=std_logic lab=ib}
C {devices/lab_wire.sym} -620 160 0 0 {name=l19 sig_type=std_logic lab=ncas}
C {devices/lab_wire.sym} -640 -100 0 0 {name=l20 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l21 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1060 -220 0 1 {name=l22 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1200 -220 0 1 {name=l23 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 820 -380 0 0 {name=l24 sig_type=std_logic lab=en}
C {devices/lab_wire.sym} 1400 -230 0 0 {name=l25 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l26 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 900 200 0 0 {name=l27 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l28 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l30 sig_type=std_logic lab=tail}
N -280 -420 -280 -520 {}
N -320 -420 -320 -480 {}
N -280 -390 -280 -370 {}
N -280 -370 -340 -370 {}
N -340 -370 -340 -480 {}
N -340 -370 -400 -370 {}
N -140 -420 -140 -520 {}
N -180 -420 -180 -480 {}
N -140 -390 -140 -350 {}
N 0 -420 0 -520 {}
N -40 -420 -40 -480 {}
N 0 -390 0 -350 {}
N 140 -420 140 -520 {}
N 100 -420 100 -480 {}
N 140 -390 140 -350 {}
N 280 -420 280 -520 {}
N 240 -420 240 -480 {}
N 280 -390 280 -350 {}
N -340 -480 240 -480 {}
N -240 -350 280 -350 {}
N -240 -220 -240 -250 {}
N -240 -250 -240 -350 {}
N 240 -220 240 -250 {}
N 240 -250 240 -350 {}
N -240 -190 -240 270 {}
N 240 -190 240 270 {}
N -240 300 -240 400 {}
N 240 300 240 400 {}
N -500 -300 -500 -520 {}
N -500 -270 -500 -210 {}
N -500 -150 -500 130 {}
N -500 190 -500 270 {}
N -500 300 -500 400 {}
N -460 300 -280 300 {}
N -300 300 -300 240 {}
N -300 240 -240 240 {}
N 500 -300 500 -520 {}
N 500 -270 500 -210 {}
N 500 -150 500 130 {}
N 500 190 500 270 {}
N 500 300 500 400 {}
N 460 300 280 300 {}
N 300 300 300 240 {}
N 300 240 240 240 {}
N -460 -300 460 -300 {}
N -420 -300 -420 -100 {}
N -420 -100 -500 -100 {}
N 500 -10 760 -10 {}
N 640 50 640 400 {}
N -800 -300 -800 -520 {}
N -800 -270 -800 270 {}
N -800 300 -800 400 {}
N -680 300 -680 400 {}
N -760 300 -720 300 {}
N -740 300 -740 240 {}
N -740 240 -800 240 {}
N -680 -180 -680 -520 {}
N -680 -150 -680 270 {}
N -720 -180 -720 -120 {}
N -720 -120 -680 -120 {}
N -680 -100 -600 -100 {}
N -600 -100 -600 -180 {}
N -600 -180 -540 -180 {}
N -800 160 -540 160 {}
N 920 -300 920 -520 {}
N 880 -300 880 -380 {}
N 920 -270 920 -220 {}
N 1060 -300 1060 -520 {}
N 1020 -300 1020 -380 {}
N 1060 -270 1060 -220 {}
N 1200 -300 1200 -520 {}
N 1160 -300 1160 -380 {}
N 1200 -270 1200 -220 {}
N 1360 -300 1360 -520 {}
N 1320 -300 1320 -160 {}
N 1360 -270 1360 -190 {}
N 1360 -160 1360 400 {}
N 880 -380 1320 -380 {}
N 1320 -380 1320 -300 {}
N 880 -380 820 -380 {}
N 1360 -230 1440 -230 {}
N 1440 -230 1440 20 {}
N 1440 20 1480 20 {}
N 1520 20 1520 400 {}
N 1520 -10 1520 -60 {}
N 900 300 900 400 {}
N 900 240 900 200 {}
N 1020 300 1020 400 {}
N 1020 240 1020 200 {}
N 1140 300 1140 400 {}
N 1140 240 1140 200 {}
N 1260 300 1260 400 {}
N 1260 240 1260 200 {}
N -1100 -520 1360 -520 {}
N -1100 400 1520 400 {}
