* channel CMRR at 50 Hz

.include spice/preamp.spice
.include spice/channel.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xref iref reference
xen en level value={vdd}
xdrive drive level value={vdd}
xsettle settle level value=0

vbody body 0 {vdd/2}
vsigp bodyp body dc 0 ac 0.5
vsign bodyn body dc 0 ac -0.5
xelp elp bodyp electrode offset=0.3
xeln eln bodyn electrode offset=0

xchannel elp eln out iref en drive settle vdd 0 channel
cbus out 0 200p

.control
* differential gain
ac lin 1 50 50
let magnitude = mag(v(out))
set differential_gain = "$&magnitude"

* common-mode gain, same mismatch sample
alter @vsign[acmag] = 0.5
alter @vsign[acphase] = 0
ac lin 1 50 50
let differential = $differential_gain
let common = mag(v(out))
.include benches/measure/cmrr.ngs
.endc
.end
