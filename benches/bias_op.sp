* bias currents and mid-rail at the operating point

.include benches/fixture.spice

vdd vdd 0 {vdd}
xref iref reference
xen en level value={vdd}
vhalf half 0 {vdd/2}

* Bias block into an OTA follower and a driver follower at mid-rail
* The 0 V sources read the sink currents and sit outside the blocks.
xbias iref en ib_ota_sink ib_drv_sink vdd 0 bias
vota_meter ib_ota ib_ota_sink 0
vdrv_meter ib_drv ib_drv_sink 0
xota half ota_out ota_out ib_ota en vdd 0 ota
cota ota_out 0 2p
xdrv half drv_out drv_out ib_drv en vdd 0 driver
cdrv drv_out 0 200p

xmidrail en vmid vdd 0 midrail

.control
op
let ota_current = i(vota_meter)
let driver_current = i(vdrv_meter)
let vmid_level = v(vmid)
let half_level = v(half)
.include benches/measure/bias_op.ngs
.endc
.end
