* sequencer measure with drive a factor of two late at both edges
*expect drive_after_en_us 20.0 0.001
*expect drive_fall_ns 14.0 0.05
ven en 0 pwl(0 0 3.5015u 0 3.5035u 1.8 50.6065u 1.8 50.6085u 0)
vdrive drive 0 pwl(0 0 23.5015u 0 23.5035u 1.8 50.6155u 1.8 50.6175u 0)
vsettle settle 0 pwl(0 1.8 23.5015u 1.8 23.5035u 0)
vready ready 0 pwl(0 0 43.5015u 0 43.5035u 1.8 50.6045u 1.8 50.6065u 0)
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
