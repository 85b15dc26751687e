* supply step measure on a run that ends before 30 us after the step
*absent step_error_10us_mv
*absent step_error_30us_mv
vdiff diff 0 pwl(0 -0.001 100u -0.001 100.1u 0.007 110u 0.002 125u 0.001)
.control
tran 100n 125u
let diff_wave = v(diff)
let step_at = 100u
.include benches/measure/supply_step.ngs
.endc
.end
