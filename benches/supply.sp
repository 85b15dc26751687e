* channel supply current, active and power-down

.include spice/preamp.spice
.include spice/channel.spice
.include spice/sequencer.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xref iref reference
xclk clk bench_clock
xrst rst_n bench_reset

* awake from 5 us to 120 us
venable enable_src 0 pwl(0 0 5u 0 5.005u {vdd} 120u {vdd} 120.005u 0)
renable enable_src enable 1k
xseq clk rst_n enable en drive settle ready vdd 0 sequencer

vbody body 0 {vdd/2}
xelp elp bodyp electrode offset=0.3
xeln eln body electrode offset=0
vbodyp bodyp body dc 0

xchannel elp eln out iref en drive settle vdd 0 channel
cbus out 0 200p

* other driver takes the bus at power-down, first at 0 V, then at vdd
vother_level level 0 pwl(0 0 180u 0 181u {vdd})
vother_ctrl ctrl 0 pwl(0 0 120u 0 120.01u 1)
xother out level ctrl other_driver

.control
* The times below must follow the enable and bus sources above.
save out ready vdd#branch
tran 50n 240u 0 200n
let supply_wave = -vdd#branch
let active_from = 70u
let active_to = 110u
let low_from = 160u
let low_to = 180u
let high_from = 220u
let high_to = 240u
.include benches/measure/supply.ngs
.endc
.end
