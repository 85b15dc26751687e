* offset measure without the mid-rail wave
*absent output_mv
vout out 0 dc 0.905
.control
tran 100n 206u
let out_wave = v(out)
let offset_at = 205u
.include benches/measure/offset.ngs
.endc
.end
