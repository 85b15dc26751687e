v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mid-rail generator} -400 -640 0 0 0.5 0.5 {}
T {Enable inverter
L = 0.5 for low
leakage at ff_hot} -370 -300 0 0 0.25 0.25 {}
T {Header 16/0.5, wide so its
drop matches the footer
within a few mV at 37 uA} 150 -470 0 0 0.25 0.25 {}
T {Each half is 4 units of 0.35/6,
about 24 kOhm at tt. The 12 kOhm
Thevenin resistance recharges C1
of the non-inverting side (50 pF)
well within the settle interval} 150 -250 0 0 0.25 0.25 {}
T {Footer} 150 390 0 0 0.25 0.25 {}
T {Decoupling, 4 MIM units of 25/25, about 5 pF.
With C1 of the non-inverting side the time
constant is about 0.7 us at tt} 280 120 0 0 0.25 0.25 {}
T {Wire-load
estimate,
vmid route} 880 60 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -390 0 0 {name=p1 lab=en}
C {devices/iopin.sym} 1000 -10 0 1 {name=p2 lab=vmid}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 460 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 40 -390 0 0 {name=M1
L=0.5
W=16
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
C {sky130_fd_pr/res_high_po.sym} 60 -300 0 0 {name=R1
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 -220 0 0 {name=R2
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 -140 0 0 {name=R3
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 -60 0 0 {name=R4
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 40 0 0 {name=R5
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 120 0 0 {name=R6
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 200 0 0 {name=R7
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 60 280 0 0 {name=R8
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 40 370 0 0 {name=M2
L=0.5
W=4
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 20 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 20 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 20 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 20 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/capa.sym} 860 20 0 0 {name=C5
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8.sym} -200 -440 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} -200 -340 0 0 {name=M4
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
C {devices/lab_wire.sym} -80 -390 0 0 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_wire.sym} 60 -345 0 0 {name=l2 sig_type=std_logic lab=top}
C {devices/lab_wire.sym} 60 -260 0 0 {name=l3 sig_type=std_logic lab=up1}
C {devices/lab_wire.sym} 60 -180 0 0 {name=l4 sig_type=std_logic lab=up2}
C {devices/lab_wire.sym} 60 -100 0 0 {name=l5 sig_type=std_logic lab=up3}
C {devices/lab_wire.sym} 60 80 0 0 {name=l6 sig_type=std_logic lab=dn1}
C {devices/lab_wire.sym} 60 160 0 0 {name=l7 sig_type=std_logic lab=dn2}
C {devices/lab_wire.sym} 60 240 0 0 {name=l8 sig_type=std_logic lab=dn3}
C {devices/lab_wire.sym} 60 325 0 0 {name=l9 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 20 370 0 0 {name=l10 sig_type=std_logic lab=en}
N -220 -440 -220 -340 {}
N -400 -390 -220 -390 {}
N -180 -440 -180 -520 {}
N -180 -410 -180 -370 {}
N -180 -340 -180 460 {}
N -180 -390 20 -390 {}
N 60 -390 60 -520 {}
N 60 -360 60 -330 {}
N 40 -300 0 -300 {}
N 60 -270 60 -250 {}
N 40 -220 0 -220 {}
N 0 -300 0 -220 {}
N 60 -190 60 -170 {}
N 40 -140 0 -140 {}
N 0 -220 0 -140 {}
N 60 -110 60 -90 {}
N 40 -60 0 -60 {}
N 0 -140 0 -60 {}
N 60 -30 60 10 {}
N 40 40 0 40 {}
N 0 -60 0 40 {}
N 60 70 60 90 {}
N 40 120 0 120 {}
N 0 40 0 120 {}
N 60 150 60 170 {}
N 40 200 0 200 {}
N 0 120 0 200 {}
N 60 230 60 250 {}
N 40 280 0 280 {}
N 0 200 0 280 {}
N 60 310 60 340 {}
N 60 370 60 460 {}
N 0 280 -60 280 {}
N -60 280 -60 460 {}
N 60 -10 1000 -10 {}
N 300 50 300 460 {}
N 440 50 440 460 {}
N 580 50 580 460 {}
N 720 50 720 460 {}
N 860 50 860 460 {}
N -400 -520 60 -520 {}
N -400 460 860 460 {}
