Driver 50 mV step, unity gain into 200 pF

* Supplies and enable
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven enr 0 {vdd}
Ren enr en 1k

* Bias block from the bench reference, with an OTA follower on its other output
.include benches/fixture.spice
Xref iref reference
Xbias iref en ib_ota ib vdd vss bias
Vmid mid 0 {vdd/2}
Xota mid ota_out ota_out ib_ota en vdd vss ota
Cota ota_out vss 2p

* Step up at 2 us and down at 6 us around mid-rail, 10 ns edges
Vin inr 0 pwl(0 {vdd/2-0.025} 2u {vdd/2-0.025} 2.01u {vdd/2+0.025} 6u {vdd/2+0.025} 6.01u {vdd/2-0.025})
Rin inr inp 1k

* Follower into the bus
Xdut inp out out ib en vdd vss driver
Cload out vss 200p

.control
tran 2n 10u 0 2n
let out_wave = v(out)
let rise_at = 2u
let fall_at = 6u
let high_from = 5.5u
let low_from = 9.5u
let run_to = 10u
.include benches/measure/step.ngs
.endc
.end
