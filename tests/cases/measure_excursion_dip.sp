* excursion measure, a rise from 0.5 V that first falls to 0.02 V
*expect excursion_mv 480 0.01
*expect excursion_below_mv 480 0.01
vout out 0 pwl(0 0.5 5u 0.5 10u 0.02 30u 0.9 206u 0.9)
vsupply supply 0 pwl(0 0.1m 5u 0.1m 10u 0.5m 12u 0.2m 206u 0.2m)
.control
tran 100n 206u
let out_wave = v(out)
let supply_wave = v(supply)
let enable_time = 5u
.include benches/measure/excursion.ngs
.endc
.end
