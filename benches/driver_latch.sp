Driver feedforward amplifier hysteresis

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

* Differential ramp around mid-rail, -30 mV to 30 mV and back, 20 us each way
Vplus inpr 0 pwl(0 {vdd/2-0.015} 2u {vdd/2-0.015} 22u {vdd/2+0.015} 42u {vdd/2-0.015})
Vminus innr 0 pwl(0 {vdd/2+0.015} 2u {vdd/2+0.015} 22u {vdd/2-0.015} 42u {vdd/2+0.015})
Rplus inpr inp 1k
Rminus innr inn 1k

* Open loop, so the amplifier sees the whole ramp
Xdut inp inn out ib en vdd vss driver
Cload out vss 200p

.control
tran 10n 42u 0 20n
let input_wave = v(inp) - v(inn)
let output_wave = v(xdut.fb) - v(xdut.fa)
let up_from = 2u
let turn_at = 22u
let down_to = 42u
.include benches/measure/latch.ngs
.endc
.end
