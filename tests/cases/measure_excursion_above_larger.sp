* excursion measure, 60 mV above and 30 mV below the band, the upper one read
*expect excursion_mv 60 0.01
*expect excursion_above_mv 60 0.01
*expect excursion_below_mv 30 0.01
vout out 0 pwl(0 0.3 5u 0.3 8u 0.27 20u 0.96 40u 0.9 206u 0.9)
vsupply supply 0 pwl(0 0.1m 5u 0.1m 10u 0.5m 12u 0.2m 206u 0.2m)
.control
tran 100n 206u
let out_wave = v(out)
let supply_wave = v(supply)
let enable_time = 5u
.include benches/measure/excursion.ngs
.endc
.end
