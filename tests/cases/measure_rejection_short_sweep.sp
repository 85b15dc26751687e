* rejection measure on a sweep that stops under 1 kHz
*expect psrr_out_50hz_db 6.0314 0.002
*absent psrr_out_1khz_db
*absent psrr_diff_1khz_db
vsup sup 0 dc 0 ac 1
rtop sup out 1k
rbottom out 0 1k
cpole out 0 318.3099n
rmidtop sup mid 100
rmidbottom mid 0 900
.control
ac dec 20 10 500
let out_response = v(out) / v(sup)
let diff_response = (v(out) - v(mid)) / v(sup)
.include benches/measure/rejection.ngs
.endc
.end
