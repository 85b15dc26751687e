* offset measure, output below mid-rail, with both levels moving after the read time
*expect output_mv -3.0 0.001
vout out 0 pwl(0 0.897 205u 0.897 205.5u 0.99 206u 0.99)
vmid mid 0 pwl(0 0.9 205u 0.9 205.5u 0.7 206u 0.7)
.control
tran 100n 206u
let out_wave = v(out)
let vmid_wave = v(mid)
let offset_at = 205u
.include benches/measure/offset.ngs
.endc
.end
