* burst after wake-up and bus release

.include spice/preamp.spice
.include spice/channel.spice
.include spice/sequencer.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xref iref reference
xclk clk bench_clock
xrst rst_n bench_reset

* awake from 5 us to 170 us
venable enable_src 0 pwl(0 0 5u 0 5.005u {vdd} 170u {vdd} 170.005u 0)
renable enable_src enable 1k
xseq clk rst_n enable en drive settle ready vdd 0 sequencer

* 300 mV offset arriving while off, then a 1 mV ramp from 60 us to 160 us
vbody body 0 {vdd/2}
voffset bodyo body pwl(0 -0.3 2u -0.3 3u 0.3)
vramp bodyp bodyo pwl(0 0 60u 0 160u 1m)
xelp elp bodyp electrode offset=0
xeln eln body electrode offset=0

xchannel elp eln out iref en drive settle vdd 0 channel
cbus out 0 200p

* other driver takes the bus at power-down, first at 0 V, then at vdd
vother_level level 0 pwl(0 0 220u 0 221u {vdd})
vother_ctrl ctrl 0 pwl(0 0 170u 0 170.01u 1)
xother out level ctrl other_driver

.control
* The times below must follow the enable and bus sources above.
save vdd out ready bodyp bodyo
tran 50n 271u 0 100n
meas tran vdd_level find v(vdd) at=270u
let out_wave = v(out)
let ramp_wave = v(bodyp) - v(bodyo)
let slope_from = 100u
let slope_to = 150u
let low_at = 220u
let high_at = 270u
.include benches/measure/burst.ngs
.endc
.end
