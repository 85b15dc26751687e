* sequencer measure on edges placed at known times
*expect en_rise_us 2.5 0.001
*expect settle_fall_us 22.5 0.001
*expect ready_rise_us 42.5 0.001
*expect ready_fall_ns 3.0 0.05
*expect en_fall_ns 5.0 0.05
*expect restart_ready_rise_us 42.5 0.001
*expect abort_en_fall_ns 4.0 0.05
*expect abort_settle_rise_ns 6.0 0.05
*expect idle_settle_v 1.8 0.001
*expect idle_en_v 0 0.001
*expect idle_drive_v 0 0.001
*expect drive_after_en_us 10.0 0.001
*expect drive_fall_ns 7.0 0.05
ven en 0 pwl(0 0 3.5015u 0 3.5035u 1.8 50.6065u 1.8 50.6085u 0 54.5015u 0 54.5035u 1.8 105u 1.8 105.001u 0 107.5015u 0 107.5035u 1.8 135.0055u 1.8 135.0075u 0)
vdrive drive 0 pwl(0 0 13.5015u 0 13.5035u 1.8 50.6085u 1.8 50.6105u 0 64.5015u 0 64.5035u 1.8 105u 1.8 105.001u 0)
vsettle settle 0 pwl(0 1.8 23.5015u 1.8 23.5035u 0 50.6u 0 50.601u 1.8 74.5u 1.8 74.501u 0 105u 0 105.001u 1.8 127.5u 1.8 127.501u 0 135.0075u 0 135.0095u 1.8)
vready ready 0 pwl(0 0 43.5015u 0 43.5035u 1.8 50.6045u 1.8 50.6065u 0 94.5015u 0 94.5035u 1.8 104u 1.8 104.001u 0)
.control
tran 10n 137u
let half = 0.9
let en_wave = v(en)
let drive_wave = v(drive)
let settle_wave = v(settle)
let ready_wave = v(ready)
let idle_at = 0.9u
let enable_at = 1.0025u
let disable_at = 50.6025u
let restart_at = 52.0025u
let abort_at = 135.0025u
let abort_from = 105u
let abort_to = 137u
.include benches/measure/sequencer.ngs
.endc
.end
