Driver loop gain alone, unity gain into 200 pF

* Supplies and enable
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven enr 0 {vdd}
Ren enr en 1k

* Bench reference sink on ib in place of the bias block, so that only the
* drawn driver is simulated
Iib ib vss 10u

* Input at mid-rail
Vin inr 0 {vdd/2}
Rin inr inp 1k

.include benches/driver_loop_break.spice
.end
