* excursion measure, a run that ends before 200 us, no figure
*absent excursion_mv
*absent peak_supply_ma
vout out 0 pwl(0 0 5u 0 15u 1.04 30u 0.99 206u 0.99)
vsupply supply 0 pwl(0 0.1m 5u 0.1m 10u 0.5m 12u 0.2m 206u 0.2m)
.control
tran 100n 150u
let out_wave = v(out)
let supply_wave = v(supply)
let enable_time = 5u
.include benches/measure/excursion.ngs
.endc
.end
