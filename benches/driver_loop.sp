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

.include benches/driver_loop_break.spice
.end
