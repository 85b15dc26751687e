* channel wake-up error

.param electrode_offset=0.3 moved_electrode=0 bus_fraction=0
.include spice/preamp.spice
.include spice/channel.spice
.include spice/sequencer.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xref iref reference
xclk clk bench_clock
xrst rst_n bench_reset

* enable request at 5 us
venable enable_src 0 pwl(0 0 5u 0 5.005u {vdd})
renable enable_src enable 1k
xseq clk rst_n enable en drive settle ready vdd 0 sequencer

* offset moves from the opposite extreme to the tested one while the channel
* is off, on elp for moved_electrode 0 and on eln for 1
vbody body 0 {vdd/2}
voffset_p bodyp body pwl(0 {-electrode_offset*(1-moved_electrode)} 2u {-electrode_offset*(1-moved_electrode)}
+ 3u {electrode_offset*(1-moved_electrode)})
voffset_n bodyn body pwl(0 {electrode_offset*moved_electrode} 2u {electrode_offset*moved_electrode}
+ 3u {-electrode_offset*moved_electrode})
xelp elp bodyp electrode offset=0
xeln eln bodyn electrode offset=0

xchannel elp eln out iref en drive settle vdd 0 channel
cbus out 0 200p

* another driver holds the bus at bus_fraction of vdd until enable
vother_level level 0 {bus_fraction*vdd}
vother_ctrl ctrl 0 pwl(0 1 5u 1 5.01u 0)
xother out level ctrl other_driver

.control
* The times below must follow the enable and bus sources above.
save vdd out ready settle xchannel.vmid xchannel.xpreamp.inp xchannel.xpreamp.inn vdd#branch
tran 50n 206u 0 100n
meas tran vdd_level find v(vdd) at=1u
let enable_time = 5u
let out_wave = v(out)
let ready_wave = v(ready)
let settle_wave = v(settle)
let vmid_wave = v(xchannel.vmid)
let inp_wave = v(xchannel.xpreamp.inp)
let inn_wave = v(xchannel.xpreamp.inn)
.include benches/measure/wakeup.ngs
let supply_wave = -vdd#branch
.include benches/measure/excursion.ngs
.endc
.end
