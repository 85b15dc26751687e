* offset measure, output above mid-rail at the read time only
*expect output_mv 5.0 0.001
*expect vmid_level_v 0.9 0.0001
vout out 0 pwl(0 0.95 150u 0.95 151u 0.905 206u 0.905)
vmid mid 0 pwl(0 0.8 100u 0.8 101u 0.9 206u 0.9)
.control
tran 100n 206u
let out_wave = v(out)
let vmid_wave = v(mid)
let offset_at = 205u
.include benches/measure/offset.ngs
.endc
.end
