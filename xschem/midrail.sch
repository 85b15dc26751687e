v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mid-rail generator} 0 -560 0 0 0.6 0.6 {}
T {Header, W = 4 so its drop matches the footer's within a few mV} 40 -470 0 0 0.25 0.25 {}
T {Two equal strings, 4 x 0.35/24 each, about 97 kOhm per string at tt, so the Thevenin resistance of 48 kOhm settles vmid within the settle interval at ss_cold} 200 -470 0 0 0.25 0.25 {}
T {Footer} 40 300 0 0 0.25 0.25 {}
T {Decoupling 4 x 25/25 MIM, about 5 pF. With C1 of the non-inverting side it gives tau of about 1 us at tt} 500 -100 0 0 0.25 0.25 {}
T {Enable inverter, L = 0.5 for low leakage at ff_hot} 900 -470 0 0 0.25 0.25 {}
T {Wire-load estimate, vmid route} 500 100 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -500 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -200 -470 0 0 {name=p2 lab=vmid}
C {devices/iopin.sym} -200 -440 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 -410 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=enb}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=top}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=R1
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -430 0 1 {name=l5 lab=top}
C {devices/lab_pin.sym} 200 -370 0 1 {name=l6 lab=up1}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=R2
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l8 lab=up1}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l9 lab=up2}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R3
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l11 lab=up2}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l12 lab=up3}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=R4
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l14 lab=up3}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l15 lab=vmid}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R5
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l17 lab=vmid}
C {devices/lab_pin.sym} 200 30 0 1 {name=l18 lab=dn1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 100 0 0 {name=R6
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 70 0 1 {name=l20 lab=dn1}
C {devices/lab_pin.sym} 200 130 0 1 {name=l21 lab=dn2}
C {devices/lab_pin.sym} 180 100 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R7
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l23 lab=dn2}
C {devices/lab_pin.sym} 200 230 0 1 {name=l24 lab=dn3}
C {devices/lab_pin.sym} 180 200 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R8
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 270 0 1 {name=l26 lab=dn3}
C {devices/lab_pin.sym} 200 330 0 1 {name=l27 lab=bot}
C {devices/lab_pin.sym} 180 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 350 0 1 {name=l29 lab=bot}
C {devices/lab_pin.sym} -20 380 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 20 410 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 380 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l33 lab=vmid}
C {devices/lab_pin.sym} 500 30 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l35 lab=vmid}
C {devices/lab_pin.sym} 600 30 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l37 lab=vmid}
C {devices/lab_pin.sym} 700 30 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l39 lab=vmid}
C {devices/lab_pin.sym} 800 30 0 1 {name=l40 lab=vss}
C {devices/capa.sym} 500 150 0 0 {name=C5
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 120 0 1 {name=l41 lab=vmid}
C {devices/lab_pin.sym} 500 180 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M3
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
C {devices/lab_pin.sym} 920 -430 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l44 lab=en}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l45 lab=enb}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=M4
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
C {devices/lab_pin.sym} 920 -350 0 1 {name=l47 lab=enb}
C {devices/lab_pin.sym} 880 -320 0 0 {name=l48 lab=en}
C {devices/lab_pin.sym} 920 -290 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 920 -320 0 1 {name=l50 lab=vss}
