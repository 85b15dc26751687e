* rejection measure without the out minus vmid response
*expect psrr_out_50hz_db 6.0314 0.002
*absent psrr_diff_50hz_db
*absent psrr_diff_1khz_db
vsup sup 0 dc 0 ac 1
rtop sup out 1k
rbottom out 0 1k
cpole out 0 318.3099n
.control
ac dec 20 10 10k
let out_response = v(out) / v(sup)
.include benches/measure/rejection.ngs
.endc
.end
