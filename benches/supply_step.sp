* channel supply step during a burst

.include spice/preamp.spice
.include spice/channel.spice
.include spice/sequencer.spice
.include benches/fixture.spice

* 50 mV step at 100 us, down above 1.8 V and up elsewhere, so the supply stays in its range
.param supply_step = {vdd > 1.8 ? -0.05 : 0.05}
vdd vdd 0 pwl(0 {vdd} 100u {vdd} 100.1u {vdd + supply_step})
xref iref reference
xclk clk bench_clock
xrst rst_n bench_reset

* enable request at 5 us, ready at 47.5 us
venable enable_src 0 pwl(0 0 5u 0 5.005u {vdd})
renable enable_src enable 1k
xseq clk rst_n enable en drive settle ready vdd 0 sequencer

* offset moves from -0.3 V to 0.3 V while the channel is off
vbody body 0 {vdd/2}
voffset bodyp body pwl(0 -0.3 2u -0.3 3u 0.3)
xelp elp bodyp electrode offset=0
xeln eln body electrode offset=0

xchannel elp eln out iref en drive settle vdd 0 channel
cbus out 0 200p

.control
* The step time below must follow the vdd source above.
save out xchannel.vmid
tran 50n 131u 0 100n
let diff_wave = v(out) - v(xchannel.vmid)
let step_at = 100u
.include benches/measure/supply_step.ngs
.endc
.end
