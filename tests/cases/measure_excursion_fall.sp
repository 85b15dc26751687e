* excursion measure, a fall from vdd that undershoots by 50 mV
*expect excursion_mv 50 0.01
*expect excursion_below_mv 50 0.01
*expect excursion_above_mv 0 0.01
vout out 0 pwl(0 1.8 5u 1.8 15u 0.85 30u 0.9 206u 0.9)
vsupply supply 0 pwl(0 0.1m 5u 0.1m 10u 0.5m 12u 0.2m 206u 0.2m)
.control
tran 100n 206u
let out_wave = v(out)
let supply_wave = v(supply)
let enable_time = 5u
.include benches/measure/excursion.ngs
.endc
.end
