* offset measure on a run that ends before the read time
*absent output_mv
vout out 0 dc 0.905
vmid mid 0 dc 0.9
.control
tran 100n 150u
let out_wave = v(out)
let vmid_wave = v(mid)
let offset_at = 205u
.include benches/measure/offset.ngs
.endc
.end
