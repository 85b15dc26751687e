* supply step measure, error decaying from 8 mV at the step
*expect step_error_10us_mv 3.0 0.001
*expect step_error_30us_mv 0.5 0.001
vdiff diff 0 pwl(0 -0.001 100u -0.001 100.1u 0.007 110u 0.002 130u -0.0005 131u -0.0005)
.control
tran 100n 131u
let diff_wave = v(diff)
let step_at = 100u
.include benches/measure/supply_step.ngs
.endc
.end
