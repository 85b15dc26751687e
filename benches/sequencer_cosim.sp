* Sequencer through d_cosim

.include spice/sequencer.spice

* Supply
vsupply vdd 0 {vdd}

* Bench clock, rising edges at 0.5 us plus whole microseconds
vclock clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclock clock_source clk 1k

* Reset release
vreset reset_source 0 pwl(0 0 0.2u 0 0.205u {vdd})
rreset reset_source rst_n 1k

* Enable pulses
* The short disable from 50.6 us to 52 us spans one clock edge, and the
* wake-up from 105 us is dropped at 140 us, after settle and before ready.
venable enable_source 0 pwl(
+ 0 0 1u 0 1.005u {vdd}
+ 50.6u {vdd} 50.605u 0 52u 0 52.005u {vdd}
+ 100u {vdd} 100.005u 0 105u 0 105.005u {vdd}
+ 140u {vdd} 140.005u 0)
renable enable_source enable 1k

xsequencer clk rst_n enable en drive settle ready vdd 0 sequencer

* Block inputs
* drive reaches only the driver's enable gates, about 20 fF, and its wire.
cen en 0 300f
cdrive drive 0 30f
csettle settle 0 200f
cready ready 0 100f

.control
save v(vdd) v(enable) v(en) v(drive) v(settle) v(ready)
tran 1n 142u 0 20n

let half = v(vdd)[0] / 2
let en_wave = v(en)
let drive_wave = v(drive)
let settle_wave = v(settle)
let ready_wave = v(ready)

* Times count from the crossing of vdd/2 by enable, 2.5 ns into its edge.
let idle_at = 0.9u
let enable_at = 1.0025u
let disable_at = 50.6025u
let restart_at = 52.0025u
let abort_at = 140.0025u
let abort_from = 105u
let abort_to = 142u
.include benches/measure/sequencer.ngs
.endc

.end
