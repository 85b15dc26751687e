* channel midband gain

.include spice/preamp.spice
.include spice/channel.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xref iref reference
xen en level value={vdd}
xdrive drive level value={vdd}
xsettle settle level value=0

* electrodes around a body at mid-supply, differential ac on both
vbody body 0 {vdd/2}
vsigp bodyp body dc 0 ac 0.5
vsign bodyn body dc 0 ac -0.5
xelp elp bodyp electrode offset=0.3
xeln eln bodyn electrode offset=0

xchannel elp eln out iref en drive settle vdd 0 channel
cbus out 0 200p

.control
op
let vinp_v = v(xchannel.xpreamp.inp)
let vinn_v = v(xchannel.xpreamp.inn)
let vmid_v = v(xchannel.vmid)
echo "vinp_v = $&vinp_v"
echo "vinn_v = $&vinn_v"
echo "vmid_v = $&vmid_v"
let vpre_v = v(xchannel.vpre)
echo "vpre_v = $&vpre_v"

ac dec 20 1e-4 1meg
let response = v(out)
.include benches/measure/gain.ngs
.endc
.end
