* mamey-lead channel

.subckt channel elp eln out iref en drive settle vdd vss
xbias iref en ib_ota ib_drv vdd vss bias
xmidrail en vmid vdd vss midrail
xpreamp elp eln vpre vmid ib_ota settle en vdd vss preamp
xdriver vpre out out ib_drv drive vdd vss driver

* wire-load estimates between blocks
cw_vpre vpre vss 15f
cw_vmid vmid vss 20f
cw_ib_ota ib_ota vss 10f
cw_ib_drv ib_drv vss 15f
cw_en en vss 30f
cw_drive drive vss 10f
cw_settle settle vss 15f
cw_out out vss 20f
.ends
