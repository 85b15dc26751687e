* channel supply rejection

.include spice/preamp.spice
.include spice/channel.spice
.include benches/fixture.spice

vdd vdd 0 dc {vdd} ac 1
xref iref reference
xen en level value={vdd}
xdrive drive level value={vdd}
xsettle settle level value=0

vbody body 0 {vdd/2}
xelp elp body electrode offset=0.3
xeln eln body electrode offset=0

xchannel elp eln out iref en drive settle vdd 0 channel
cbus out 0 200p

.control
save vdd out xchannel.vmid
ac dec 20 10 10k
let out_response = v(out) / v(vdd)
let diff_response = (v(out) - v(xchannel.vmid)) / v(vdd)
.include benches/measure/rejection.ngs
.endc
.end
