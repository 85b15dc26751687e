* bias measure without the mid-rail level
*expect ib_ota_ua 2.0 0.0001
*absent vmid_v
*absent vmid_offset_mv
vsupply supply 0 dc 1
rota supply ota 500k
vota_meter ota 0 0
rdrv supply drv 100k
vdrv_meter drv 0 0
vhalf half 0 dc 0.9
.control
op
let ota_current = i(vota_meter)
let driver_current = i(vdrv_meter)
let half_level = v(half)
.include benches/measure/bias_op.ngs
.endc
.end
