v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias distribution} -760 -280 0 0 0.5 0.5 {}
T {Enable inverter
L = 0.5 for low
leakage at ff_hot} -700 200 0 0 0.25 0.25 {}
T {Clamp, enb high takes
iref and holds the
mirror gate at vss} -500 200 0 0 0.25 0.25 {}
T {Reference diode
L = 4 for matching
and output resistance
at 2 uA} -300 200 0 0 0.25 0.25 {}
T {Wire-load estimate,
mirror gate line} -140 -120 0 0 0.25 0.25 {}
T {OTA sink 1:1, 2 uA} -100 200 0 0 0.25 0.25 {}
T {Driver sink, five separate 2/4 units for 10 uA
so each one matches the diode} 100 200 0 0 0.25 0.25 {}
C {devices/iopin.sym} -760 -160 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -760 10 0 0 {name=p2 lab=en}
C {devices/iopin.sym} 900 -160 0 1 {name=p5 lab=ib_ota}
C {devices/iopin.sym} 900 -80 0 1 {name=p6 lab=ib_drv}
C {devices/iopin.sym} -760 -100 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -760 160 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -240 10 0 1 {name=M1
L=4
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} -80 10 0 0 {name=M2
L=4
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 100 10 0 0 {name=M3
L=4
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 260 10 0 0 {name=M4
L=4
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 420 10 0 0 {name=M5
L=4
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 580 10 0 0 {name=M6
L=4
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 740 10 0 0 {name=M7
L=4
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} -420 10 0 0 {name=M8
L=0.15
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} -600 -40 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} -600 60 0 0 {name=M10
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
C {devices/capa.sym} -160 60 0 0 {name=C1
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_wire.sym} -520 10 0 0 {name=l1 sig_type=std_logic lab=enb}
N -620 -40 -620 60 {}
N -760 10 -620 10 {}
N -580 -40 -580 -70 {}
N -580 -70 -580 -100 {}
N -580 -100 -760 -100 {}
N -580 -10 -580 30 {}
N -580 60 -580 160 {}
N -580 10 -440 10 {}
N -400 10 -400 160 {}
N -400 -20 -400 -160 {}
N -760 -160 -260 -160 {}
N -260 -160 -260 -20 {}
N -260 10 -260 160 {}
N -220 10 -220 -60 {}
N -220 -60 -260 -60 {}
N -160 90 -160 160 {}
N -220 10 -160 10 {}
N -160 10 -100 10 {}
N -160 10 -160 30 {}
N -60 10 -60 160 {}
N -60 -20 -60 -160 {}
N -60 -160 900 -160 {}
N -100 10 -100 100 {}
N -100 100 720 100 {}
N 80 100 80 10 {}
N 120 10 120 160 {}
N 120 -20 120 -80 {}
N 240 100 240 10 {}
N 280 10 280 160 {}
N 280 -20 280 -80 {}
N 400 100 400 10 {}
N 440 10 440 160 {}
N 440 -20 440 -80 {}
N 560 100 560 10 {}
N 600 10 600 160 {}
N 600 -20 600 -80 {}
N 720 100 720 10 {}
N 760 10 760 160 {}
N 760 -20 760 -80 {}
N 120 -80 900 -80 {}
N -760 160 760 160 {}
