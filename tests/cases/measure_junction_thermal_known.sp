* 1 pS of junction conductance on 10 pF at 27 C, 0.5 Hz to 150 Hz
* 4kTg / (2 pi C)^2 * (1/0.5 - 1/150) gives 2.893 uVrms
*expect vout_rms_uv 2.893 0.03
*expect junction_inp_s 1e-12 0.001e-12
.temp 27
vin drive 0 dc 0 ac 1
rdc drive inp 1e18
cinp inp 0 10p
rdcn drive inn 1e18
cinn inn 0 10p
rjunction_inp junction_inp 0 1e30
vjunction_inp junction_inp 0 0
fjunction_inp inp 0 vjunction_inp 1
rjunction_inn junction_inn 0 1e30
vjunction_inn junction_inn 0 0
fjunction_inn inn 0 vjunction_inn 1
.control
op
let temp_c = 27
let inp_current_a = 0
let inn_current_a = 0
let inp_conductance_s = 1e-12
let inn_conductance_s = 0
.include benches/measure/junction_noise.ngs
if junction_ready > 0
  noise v(inp) vin dec 50 0.5 150
  .include benches/measure/noise.ngs
end
.endc
.end
