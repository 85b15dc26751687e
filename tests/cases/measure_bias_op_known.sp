* bias measure, 2 uA and 10 uA sinks and a mid-rail 10 mV under half of 1.8 V
*expect ib_ota_ua 2.0 0.0001
*expect ib_drv_ua 10.0 0.0001
*expect vmid_v 0.89 0.00001
*expect vmid_offset_mv -10.0 0.001
vsupply supply 0 dc 1
rota supply ota 500k
vota_meter ota 0 0
rdrv supply drv 100k
vdrv_meter drv 0 0
vmid mid 0 dc 0.89
vhalf half 0 dc 0.9
.control
op
let ota_current = i(vota_meter)
let driver_current = i(vdrv_meter)
let vmid_level = v(mid)
let half_level = v(half)
.include benches/measure/bias_op.ngs
.endc
.end
