Driver follower input range

* Supplies and enable
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven enr 0 {vdd}
Ren enr en 1k

* Bias block from the bench reference, with an OTA follower on its other output
.include benches/fixture.spice
Xref iref reference
Xbias iref en ib_ota ib vdd vss bias
Xota half ota_out ota_out ib_ota en vdd vss ota
Cota ota_out vss 2p

* Mid-rail reference for the error and the OTA
Vhalf half 0 {vdd/2}
Rhalf half 0 1meg

* Follower input swept through a source resistance
Vin inr 0 {vdd/2}
Rin inr inp 1k
Xdut inp out out ib en vdd vss driver
Cload out vss 200p

.control
dc Vin 0.3 1.5 4m
let input_wave = v(inp)
let out_wave = v(out)
let middle = v(half)[0]
let sweep_from = 0.3
let sweep_step = 4m
.include benches/measure/range.ngs
.endc
.end
