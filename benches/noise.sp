* channel input noise, 0.5 Hz to 150 Hz

.include spice/preamp.spice
.include spice/channel.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xref iref reference
xen en level value={vdd}
xdrive drive level value={vdd}
xsettle settle level value=0

vbody body 0 {vdd/2}
vsig bodyp body dc 0 ac 1
xelp elp bodyp electrode offset=0.3
xeln eln body electrode offset=0

xchannel elp eln out iref en drive settle vdd 0 channel
cbus out 0 200p

* Junction noise that BSIM4 leaves silent. Each resistor is shorted by a 0 V
* source, and a CCCS copies its noise current into an OTA input, so the
* operating point does not move.
rjunction_inp junction_inp 0 1e30
vjunction_inp junction_inp 0 0
fjunction_inp xchannel.xpreamp.inp 0 vjunction_inp 1
rjunction_inn junction_inn 0 1e30
vjunction_inn junction_inn 0 0
fjunction_inn xchannel.xpreamp.inn 0 vjunction_inn 1

* Probes for gmin and the temperature
vgmin gmin_probe 0 1
dgmin 0 gmin_probe gmin_diode
.model gmin_diode d is=1e-30
btemp temp_probe 0 v=temper
rtemp temp_probe 0 1

* Pseudo-resistor replicas, biased later at the operating point of each side
xreplica_p replica_pa replica_pb replica_ptap preamp_pseudo
vreplica_pa replica_pa 0 dc 0 ac 1
vreplica_pb replica_pb 0 dc 0
xreplica_n replica_na replica_nb replica_ntap preamp_pseudo
vreplica_na replica_na 0 dc 0 ac 1
vreplica_nb replica_nb 0 dc 0

.control
op
let vinp_v = v(xchannel.xpreamp.inp)
let vinn_v = v(xchannel.xpreamp.inn)
echo "vinp_v = $&vinp_v"
echo "vinn_v = $&vinn_v"
let temp_c = v(temp_probe)
let gmin_s = -i(vgmin)

* Read the switch junctions on each input, less the gmin that ngspice adds
let switch_inp_a = @m.xchannel.xpreamp.xnet.xsp.xinner.xp.msky130_fd_pr__pfet_01v8_lvt[ibd]
let switch_inp_a = switch_inp_a - gmin_s * (v(xchannel.xpreamp.inp) - v(xchannel.xpreamp.xnet.tapp))
let switch_inn_a = @m.xchannel.xpreamp.xnet.xsn.xinner.xp.msky130_fd_pr__pfet_01v8_lvt[ibd]
let switch_inn_a = switch_inn_a - gmin_s * (v(xchannel.xpreamp.inn) - v(xchannel.xpreamp.xnet.tapn))
let switch_inp_s = @m.xchannel.xpreamp.xnet.xsp.xinner.xp.msky130_fd_pr__pfet_01v8_lvt[gbd] - gmin_s
let switch_inn_s = @m.xchannel.xpreamp.xnet.xsn.xinner.xp.msky130_fd_pr__pfet_01v8_lvt[gbd] - gmin_s

* Bias the replicas as the pseudo-resistors and read their conductance at 1 Hz
let vmid_v = v(xchannel.vmid)
let vpre_v = v(xchannel.vpre)
alter vreplica_pa dc = $&vinp_v
alter vreplica_pb dc = $&vmid_v
alter vreplica_na dc = $&vinn_v
alter vreplica_nb dc = $&vpre_v
ac lin 1 1 1
let pseudo_inp_s = abs(real(i(vreplica_pa)))
let pseudo_inn_s = abs(real(i(vreplica_na)))

* Count the pseudo-resistor at its input as thermal noise, the switch
* junction as shot noise of its current plus thermal noise of its conductance
let inp_current_a = op1.switch_inp_a
let inn_current_a = op1.switch_inn_a
let inp_conductance_s = pseudo_inp_s + op1.switch_inp_s
let inn_conductance_s = pseudo_inn_s + op1.switch_inn_s
let temp_c = op1.temp_c
.include benches/measure/junction_noise.ngs

if junction_ready > 0
  noise v(out) vsig dec 50 0.5 150
  .include benches/measure/noise.ngs
end
.endc
.end
