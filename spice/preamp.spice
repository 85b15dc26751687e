* Capacitively coupled preamplifier

.include spice/preamp_caps.spice

* Pseudo-resistor pair
* Gates and wells of both pfets sit on the middle node, so each half is a
* diode-connected MOS one way and a well diode the other way.
.subckt preamp_pair a b middle
xa a middle middle middle sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xb b middle middle middle sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* Pseudo-resistor, ten pairs in series
* The resistance of one pair drops to about 3e11 Ohm at 85 C on the fast
* corners. Ten pairs keep it near 0.35 pS there and split a 0.2 V output
* swing into 10 mV for each device, where the pair is still linear. The
* first pair's middle node is brought out for the settle switch's well.
.subckt preamp_pseudo a b tap
x1 a n1 tap preamp_pair
x2 n1 n2 m2 preamp_pair
x3 n2 n3 m3 preamp_pair
x4 n3 n4 m4 preamp_pair
x5 n4 n5 m5 preamp_pair
x6 n5 n6 m6 preamp_pair
x7 n6 n7 m7 preamp_pair
x8 n7 n8 m8 preamp_pair
x9 n8 n9 m9 preamp_pair
x10 n9 b m10 preamp_pair
.ends

* Fast-settle switch
* One lvt pfet whose drain junction on the input sits near zero bias and
* leaks nothing to a rail. An nfet's drain there leaks about 0.23 pA at
* 85 C, and its shot noise reaches the input as i/(2 pi f C1). The
* drain is the middle diffusion, whose sidewall along the field is only its
* two ends, so the junction adds about 1.3 pS at 85 C whatever the width.
* L = 1 keeps the off channel under 0.1 pS.
.subckt preamp_switch input side well settle_n
xp input settle_n side well sky130_fd_pr__pfet_01v8_lvt L=1 W=9 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* Fast-settle T-switch
* vpre swings 0.2 V either way of the input, so a single switch between them
* forward biases a junction to its well on one side, and at 85 C its off
* channel leaks into the input under forward body bias. The input switch's
* well sits on the first middle node of the pseudo-resistor, within 10 mV of
* the input, so its junction conducts in parallel with the first pair. A
* well on vmid would shunt the input and weaken the DC feedback. The outer
* switch leaks into the middle node, which the shunt holds at vmid while the
* T is open. The shunt is a regular-Vt pfet with its well on the middle
* node, because in power-down the inverting T's middle node sits at vpre,
* near vdd, and an lvt shunt leaked from there into vmid. The pair conducts
* as one 6 um switch, enough for C1 within the settle interval at ss_cold.
* Wider ones release more charge at the end of settle (2.0 mV of error at
* ready at ss_cold with a 48 um outer switch).
* Both inputs get the same T, so that charge is common mode.
.subckt preamp_settle_switch input side well vmid settle settle_n
xinner input middle well settle_n preamp_switch
xp middle settle_n side side sky130_fd_pr__pfet_01v8_lvt L=1 W=18 nf=6
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xshunt middle settle vmid middle sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* Local inverter for the switch gates
.subckt preamp_inverter input output vdd vss
xp output input vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xn output input vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* Input network around the OTA
.subckt preamp_network elp eln inp inn vpre vmid settle vdd vss

* Non-inverting side, referenced to vmid
xc1p inp elp preamp_c1
xc2p inp vmid preamp_c2
xrp inp vmid tapp preamp_pseudo
xsp inp vmid tapp vmid settle settle_n preamp_settle_switch

* Inverting side, fed back from vpre
xc1n inn eln preamp_c1
xc2n inn vpre preamp_c2
xrn inn vpre tapn preamp_pseudo
xsn inn vpre tapn vmid settle settle_n preamp_settle_switch

xinv settle settle_n vdd vss preamp_inverter

* Bottom-plate estimates, 2% of C1 and C2
cbp1p elp vss 1.0p
cbp1n eln vss 1.0p
cbp2p vmid vss 10f
cbp2n vpre vss 10f

* Wire-load estimates, input nodes
cwp inp vss 5f
cwn inn vss 5f
.ends

.subckt preamp elp eln vpre vmid ib settle en vdd vss
xnet elp eln inp inn vpre vmid settle vdd vss preamp_network
xota inp inn vpre ib en vdd vss ota

* Load for fH near 50 kHz, bottom plate on vss
xload vpre vss preamp_load

* Wire-load estimate, output line
cwo vpre vss 10f
.ends
