v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedforward-compensated output driver} -1500 -1160 0 0 0.5 0.5 {}
T {Local enable
complement} -1340 -960 0 0 0.25 0.25 {}
T {Bias mirror from ib. gm1, Av and gmf all come
from this mirror, so the zero tracks the output pole.
Equal fingers of 4 um (pfets) and 0.77 um (nfets),
so MT1 is ten fingers, 7.7} -1100 -1080 0 0 0.25 0.25 {}
T {Clamps MKIB and MKNB
turn the mirror off
in power-down} -1100 -380 0 0 0.25 0.25 {}
T {First stage, lvt pair for inputs down to 0.57 V.
Narrow long loads put m1d near v1 to cancel
the systematic offset.} -480 -1080 0 0 0.25 0.25 {}
T {Slew boost MSR. MNL outweighs MF2 at rest, so MSR
is off. On a large rising step MF2 takes the tail
and MSR adds to the first-stage tail current.} -420 -380 0 0 0.25 0.25 {}
T {Cc about 4.1 pF,
bottom plates on out} 180 -610 0 0 0.25 0.25 {}
T {MKV1 holds the class-A gate
against Cc times the bus slew} 440 -1080 0 0 0.25 0.25 {}
T {Class-A stage and gmf sink, regular Vt with L = 0.5
on out. MA is wide so that v1 leaves the first stage
headroom at ss_cold.} 820 -880 0 0 0.25 0.25 {}
T {Wire load, and the MIM
bottom plates at 2% of Cc} 1020 -460 0 0 0.25 0.25 {}
T {Cascode bias at 0.75 vdd from 12 equal
res_high_po units, off in power-down.
A supply ratio keeps the cascodes and
the VA pair saturated over the input
range at ss_cold, where a bias taken
from a diode does not fit.} -1480 440 0 0 0.25 0.25 {}
T {Gain-enhanced voltage amplifier Av. The cross-coupled pair
is half the diode width (gm ratio 0.47), so the loads cannot latch.} -860 440 0 0 0.25 0.25 {}
T {Feedforward transconductor gmf.
MF1 drives the sink mirror 1:12.} 360 -260 0 0 0.25 0.25 {}
T {MBS feeds 1 uA from the ib mirror into
ns, so MA runs about 12 uA higher even when
the VA offset turns most of tail3 away
from MF1. gm2/CL, the doublet, then stays
fast in every mismatch sample. 2 uA lowered
the top of the follower range so far that
the bus overshot 105 mV at wake-up.} 820 -60 0 0 0.25 0.25 {}
T {MKNS and MKSL hold the gates
of MS and MSR at vss
in power-down} 100 440 0 0 0.25 0.25 {}
C {devices/iopin.sym} -1500 -200 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -1500 -160 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 1060 -560 0 1 {name=p7 lab=out}
C {devices/iopin.sym} -1500 -120 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -1500 -700 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -1500 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1500 400 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -860 0 0 {name=MENP
L=0.5
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} -1300 -540 0 0 {name=MENN
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} -840 -860 0 1 {name=MBD
L=1
W=20
nf=5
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
C {sky130_fd_pr/pfet_01v8.sym} -700 -860 0 0 {name=MBN
L=1
W=20
nf=5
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
C {sky130_fd_pr/nfet_01v8.sym} -660 -540 0 1 {name=MND
L=1
W=10
nf=13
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
C {sky130_fd_pr/pfet_01v8.sym} 280 -200 0 0 {name=MT3
L=1
W=24
nf=6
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
C {sky130_fd_pr/pfet_01v8.sym} -1060 -220 0 0 {name=MSW
L=0.5
W=2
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
C {sky130_fd_pr/res_high_po.sym} -1040 -120 0 0 {name=RD1
W=0.35
L=43
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -1040 -40 0 0 {name=RD2
W=0.35
L=43
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -1040 40 0 0 {name=RD3
W=0.35
L=43
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -1040 120 0 0 {name=RD4
W=0.35
L=43
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -1040 200 0 0 {name=RD5
W=0.35
L=43
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -1040 280 0 0 {name=RD6
W=0.35
L=43
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -1200 -120 0 0 {name=RD7
W=0.35
L=43
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -1200 -40 0 0 {name=RD8
W=0.35
L=43
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -1200 40 0 0 {name=RD9
W=0.35
L=43
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -1200 120 0 0 {name=RD10
W=0.35
L=43
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -1200 200 0 0 {name=RD11
W=0.35
L=43
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -1200 280 0 0 {name=RD12
W=0.35
L=43
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -860 0 0 {name=ML1
L=2
W=1.2
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -380 -860 0 1 {name=ML2
L=2
W=1.2
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 -680 0 1 {name=M1
L=1
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 -680 0 0 {name=M2
L=1
W=40
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -320 -540 0 0 {name=MT1
L=1
W=7.7
nf=10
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -710 0 0 {name=CC1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -710 0 0 {name=CC2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -770 0 0 {name=MA
L=0.5
W=400
nf=40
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
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=MS
L=0.5
W=24
nf=24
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
C {sky130_fd_pr/nfet_01v8.sym} 580 200 0 1 {name=MND1
L=0.5
W=2
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} -100 -540 0 0 {name=MSR
L=6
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -200 0 1 {name=MD3
L=1
W=2
nf=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -460 -200 0 0 {name=MX3
L=1
W=1
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 -200 0 1 {name=MX4
L=1
W=1
nf=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -880 -200 0 0 {name=MD4
L=1
W=2
nf=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 0 0 0 {name=MC3
L=0.5
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -680 0 0 1 {name=MC4
L=0.5
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 200 0 1 {name=M3
L=0.5
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -720 200 0 0 {name=M4
L=0.5
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -560 320 0 0 {name=MT2
L=1
W=10
nf=13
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 0 0 0 {name=MF1
L=0.5
W=20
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 0 0 0 {name=MF2
L=0.5
W=20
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
C {sky130_fd_pr/nfet_01v8.sym} 40 200 0 0 {name=MNL
L=1
W=10.8
nf=14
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
C {sky130_fd_pr/pfet_01v8.sym} -1080 -860 0 0 {name=MKIB
L=0.5
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 540 -860 0 0 {name=MKV1
L=0.15
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} -900 -540 0 0 {name=MKNB
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MKNS
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 220 200 0 0 {name=MKSL
L=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 660 60 0 0 {name=MBS
L=1
W=2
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
C {devices/lab_pin.sym} -1200 -700 0 1 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -1100 -860 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_wire.sym} -960 -760 0 0 {name=l3 sig_type=std_logic lab=ib}
C {devices/lab_wire.sym} -680 -680 0 0 {name=l4 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -920 -540 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -440 -680 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -160 -680 0 1 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -400 -680 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 -680 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -400 -740 0 0 {name=l10 sig_type=std_logic lab=m1d}
C {devices/lab_wire.sym} -140 -610 0 0 {name=l11 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} -120 -540 0 0 {name=l12 sig_type=std_logic lab=slew}
C {devices/lab_wire.sym} 60 -770 0 0 {name=l13 sig_type=std_logic lab=v1}
C {devices/lab_pin.sym} 520 -860 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -1080 -220 0 0 {name=l15 sig_type=std_logic lab=enb}
C {devices/lab_wire.sym} -1040 -170 0 0 {name=l16 sig_type=std_logic lab=rtop}
C {devices/lab_wire.sym} -1040 -80 0 0 {name=l17 sig_type=std_logic lab=rtap1}
C {devices/lab_wire.sym} -1040 0 0 0 {name=l18 sig_type=std_logic lab=rtap2}
C {devices/lab_wire.sym} -1040 160 0 0 {name=l19 sig_type=std_logic lab=rtap3}
C {devices/lab_wire.sym} -1040 240 0 0 {name=l20 sig_type=std_logic lab=rtap4}
C {devices/lab_wire.sym} -1120 100 0 1 {name=l21 sig_type=std_logic lab=rtap5}
C {devices/lab_wire.sym} -1200 -80 0 0 {name=l22 sig_type=std_logic lab=rtap6}
C {devices/lab_wire.sym} -1200 0 0 0 {name=l23 sig_type=std_logic lab=rtap7}
C {devices/lab_wire.sym} -1200 80 0 0 {name=l24 sig_type=std_logic lab=rtap8}
C {devices/lab_wire.sym} -1200 160 0 0 {name=l25 sig_type=std_logic lab=rtap9}
C {devices/lab_wire.sym} -1200 240 0 0 {name=l26 sig_type=std_logic lab=rtap10}
C {devices/lab_pin.sym} -820 80 0 1 {name=l27 sig_type=std_logic lab=vcas}
C {devices/lab_wire.sym} -700 -60 0 0 {name=l28 sig_type=std_logic lab=fb}
C {devices/lab_wire.sym} -380 -60 0 1 {name=l29 sig_type=std_logic lab=fa}
C {devices/lab_wire.sym} -540 0 0 0 {name=l30 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} -740 200 0 0 {name=l31 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -340 200 0 1 {name=l32 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -700 0 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -700 200 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -700 100 0 0 {name=l37 sig_type=std_logic lab=c4}
C {devices/lab_wire.sym} -380 100 0 1 {name=l38 sig_type=std_logic lab=c3}
C {devices/lab_wire.sym} -460 270 0 0 {name=l39 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} -580 320 0 0 {name=l40 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l41 sig_type=std_logic lab=ib}
C {devices/lab_wire.sym} 180 -80 0 0 {name=l42 sig_type=std_logic lab=tail3}
C {devices/lab_pin.sym} 520 0 0 0 {name=l43 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 20 200 0 0 {name=l44 sig_type=std_logic lab=nb}
C {devices/lab_wire.sym} 60 80 0 0 {name=l45 sig_type=std_logic lab=slew}
C {devices/lab_pin.sym} 200 200 0 0 {name=l46 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 380 100 0 0 {name=l47 sig_type=std_logic lab=enb}
C {devices/lab_wire.sym} 560 100 0 1 {name=l48 sig_type=std_logic lab=ns}
C {devices/lab_pin.sym} -1300 -300 0 0 {name=l56 sig_type=std_logic lab=vdd}
N -1280 -860 -1280 -1000 {}
N -1280 -540 -1280 -400 {}
N -1320 -860 -1320 -540 {}
N -1500 -700 -1320 -700 {}
N -1280 -830 -1280 -570 {}
N -1280 -700 -1200 -700 {}
N -1060 -860 -1060 -1000 {}
N -860 -860 -860 -1000 {}
N -680 -860 -680 -1000 {}
N -820 -860 -720 -860 {}
N -800 -860 -800 -800 {}
N -800 -800 -860 -800 {}
N -1060 -830 -1060 -760 {}
N -1060 -760 -860 -760 {}
N -860 -760 -860 -830 {}
N -680 -540 -680 -400 {}
N -680 -830 -680 -570 {}
N -620 -540 -620 -600 {}
N -620 -600 -680 -600 {}
N -880 -540 -880 -400 {}
N -880 -570 -880 -620 {}
N -880 -620 -680 -620 {}
N -400 -860 -400 -1000 {}
N -200 -860 -200 -1000 {}
N -360 -860 -240 -860 {}
N -340 -860 -340 -800 {}
N -340 -800 -400 -800 {}
N -400 -830 -400 -710 {}
N -200 -830 -200 -710 {}
N -400 -650 -400 -610 {}
N -400 -610 -80 -610 {}
N -200 -650 -200 -610 {}
N -300 -540 -300 -400 {}
N -300 -570 -300 -610 {}
N -640 -540 -340 -540 {}
N -80 -540 -80 -400 {}
N -80 -570 -80 -610 {}
N -200 -770 740 -770 {}
N 160 -770 160 -740 {}
N 160 -680 160 -640 {}
N 360 -770 360 -740 {}
N 360 -680 360 -640 {}
N 160 -640 780 -640 {}
N 560 -860 560 -1000 {}
N 560 -830 560 -770 {}
N 780 -770 780 -1000 {}
N 780 -560 1060 -560 {}
N -1040 -220 -1040 -300 {}
N -1040 -190 -1040 -150 {}
N -1060 -120 -1090 -120 {}
N -1090 -120 -1090 -40 {}
N -1040 -90 -1040 -70 {}
N -1060 -40 -1090 -40 {}
N -1090 -40 -1090 40 {}
N -1040 -10 -1040 10 {}
N -1060 40 -1090 40 {}
N -1090 40 -1090 120 {}
N -1040 70 -1040 90 {}
N -1060 120 -1090 120 {}
N -1090 120 -1090 200 {}
N -1040 150 -1040 170 {}
N -1060 200 -1090 200 {}
N -1090 200 -1090 280 {}
N -1040 230 -1040 250 {}
N -1060 280 -1090 280 {}
N -1090 280 -1090 400 {}
N -1040 310 -1040 340 {}
N -1040 340 -1120 340 {}
N -1120 340 -1120 -170 {}
N -1120 -170 -1200 -170 {}
N -1200 -170 -1200 -150 {}
N -1220 -120 -1250 -120 {}
N -1250 -120 -1250 -40 {}
N -1200 -90 -1200 -70 {}
N -1220 -40 -1250 -40 {}
N -1250 -40 -1250 40 {}
N -1200 -10 -1200 10 {}
N -1220 40 -1250 40 {}
N -1250 40 -1250 120 {}
N -1200 70 -1200 90 {}
N -1220 120 -1250 120 {}
N -1250 120 -1250 200 {}
N -1200 150 -1200 170 {}
N -1220 200 -1250 200 {}
N -1250 200 -1250 280 {}
N -1200 230 -1200 250 {}
N -1220 280 -1250 280 {}
N -1250 280 -1250 400 {}
N -1200 310 -1200 400 {}
N -1040 80 -820 80 {}
N -860 -200 -860 -300 {}
N -640 -200 -640 -300 {}
N -440 -200 -440 -300 {}
N -220 -200 -220 -300 {}
N -900 -200 -900 -120 {}
N -900 -120 -640 -120 {}
N -860 -170 -860 -120 {}
N -640 -170 -640 -120 {}
N -180 -200 -180 -120 {}
N -180 -120 -440 -120 {}
N -220 -170 -220 -120 {}
N -440 -170 -440 -120 {}
N -600 -200 -580 -200 {}
N -580 -200 -580 -90 {}
N -580 -90 -440 -90 {}
N -440 -90 -440 -120 {}
N -480 -200 -500 -200 {}
N -500 -200 -500 -100 {}
N -500 -100 -640 -100 {}
N -640 -100 -640 -120 {}
N -700 -120 -700 -30 {}
N -380 -120 -380 -30 {}
N -660 0 -420 0 {}
N -700 30 -700 170 {}
N -380 30 -380 170 {}
N -700 230 -700 270 {}
N -700 270 -380 270 {}
N -380 230 -380 270 {}
N -540 320 -540 400 {}
N -540 290 -540 270 {}
N 300 -200 300 -300 {}
N 300 -170 300 -80 {}
N 60 0 60 -30 {}
N 60 -30 60 -80 {}
N 560 0 560 -30 {}
N 560 -30 560 -80 {}
N 60 -80 560 -80 {}
N -180 -120 -40 -120 {}
N -40 -120 -40 0 {}
N -40 0 20 0 {}
N 60 200 60 400 {}
N 60 30 60 170 {}
N 240 200 240 400 {}
N 240 170 240 120 {}
N 240 120 60 120 {}
N 420 100 420 400 {}
N 420 70 420 50 {}
N 420 50 560 50 {}
N 560 200 560 400 {}
N 560 30 560 170 {}
N 620 200 620 140 {}
N 620 140 560 140 {}
N 780 200 780 400 {}
N 600 200 740 200 {}
N 780 170 780 -740 {}
N -1500 -1000 780 -1000 {}
N -1400 -400 -80 -400 {}
N -1400 -400 -1400 400 {}
N -1500 400 780 400 {}
N -1300 -300 300 -300 {}
C {devices/lab_pin.sym} 640 60 0 0 {name=l60 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 680 0 0 1 {name=l61 sig_type=std_logic lab=vdd}
N 680 60 680 0 {}
N 680 90 680 140 {}
N 680 140 620 140 {}
