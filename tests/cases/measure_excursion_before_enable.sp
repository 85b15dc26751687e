* excursion measure, a spike before enable, which is not counted
*expect excursion_mv 0 0.01
vout out 0 pwl(0 0 2u 1.5 3u 0 5u 0 30u 0.9 206u 0.9)
vsupply supply 0 pwl(0 0.1m 5u 0.1m 10u 0.5m 12u 0.2m 206u 0.2m)
.control
tran 100n 206u
let out_wave = v(out)
let supply_wave = v(supply)
let enable_time = 5u
.include benches/measure/excursion.ngs
.endc
.end
