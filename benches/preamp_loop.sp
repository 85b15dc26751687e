preamp loop phase margin

.include spice/preamp.spice

* Supplies and enable
vdd vdd 0 {vdd}
ven enin 0 {vdd}
ren enin en 1k

* One bias block for each mode, with a driver follower at mid-rail on its other output
* Each OTA needs its own block, because two OTA bias diodes on one node split its current.
.include benches/fixture.spice
vhalf half 0 {vdd/2}
xrefa irefa reference
xbiasa irefa en iba ibdrva vdd 0 bias
xdrva half douta douta ibdrva en vdd 0 driver
cdouta douta 0 200p
xrefs irefs reference
xbiass irefs en ibs ibdrvs vdd 0 bias
xdrvs half douts douts ibdrvs en vdd 0 driver
cdouts douts 0 200p

* Mid-rail stand-in with decoupling
vmsrc vmsrc 0 {vdd/2}
rmid vmsrc vmid 50k
cmid vmid 0 100p

* Electrodes at zero offset
vep ep 0 0
ven_ en_ 0 0
rep ep elp 10k
ren_ en_ eln 10k

* Amplify mode, loop opened at the OTA inverting input
* The inductor carries the DC feedback and the capacitor injects the test
* signal, so the operating point is that of the closed loop.
vsa stina 0 0
rsa stina settlea 1k
xneta elp eln inpa fba vprea vmid settlea vdd 0 preamp_network
xotaa inpa gatea vprea iba en vdd 0 ota
xloada vprea 0 preamp_load
cwoa vprea 0 10f
cdrva vprea 0 0.3p
lbra fba gatea 1e9
cbra gatea inja 1
vinja inja 0 dc 0 ac 1

* Fast-settle mode, same break
vss_ stins 0 {vdd}
rss stins settles 1k
xnets elp eln inps fbs vpres vmid settles vdd 0 preamp_network
xotas inps gates vpres ibs en vdd 0 ota
xloads vpres 0 preamp_load
cwos vpres 0 10f
cdrvs vpres 0 0.3p
lbrs fbs gates 1e9
cbrs gates injs 1
vinjs injs 0 dc 0 ac 1

* Start the operating point with the OTA inputs at mid-rail. Without it gmin
* and source stepping fail at tt, and the fallback transient operating point
* leaves the inputs near 0.56 V.
.nodeset v(inpa)={vdd/2} v(gatea)={vdd/2} v(inps)={vdd/2} v(gates)={vdd/2}

.control
op
let amplify_inp_v = v(inpa)
let amplify_inn_v = v(gatea)
let settle_inp_v = v(inps)
let settle_inn_v = v(gates)
print amplify_inp_v amplify_inn_v settle_inp_v settle_inn_v

ac dec 40 1 1e8

* loop gains of both modes
let loop_amplify = -v(fba) / v(gatea)
let loop_settle = -v(fbs) / v(gates)
.include benches/measure/preamp_loop.ngs
.endc
.end
