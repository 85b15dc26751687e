Driver loop gain, unity gain into 200 pF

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

* Input at mid-rail
Vin inr 0 {vdd/2}
Rin inr inp 1k

* Loop broken at inn, closed for DC through the inductor
Xdut inp inn out ib en vdd vss driver
Cload out vss 200p
Lbreak out inn 1e6
Cinject inn probe 1
Vprobe probe 0 dc 0 ac 1

.control
ac dec 50 1e3 1e9

* loop gain, and the feedforward path from the amplifier input to the gmf gate
let loop = -v(out) / v(inn)
let ffwd = v(xdut.ns) / v(inn)
.include benches/measure/driver_loop.ngs
.endc
.end
