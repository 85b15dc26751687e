* rejection measure on a halving low-pass with its pole at 1 kHz and a mid-rail at 0.9 of the supply
*expect psrr_out_50hz_db 6.0314 0.002
*expect psrr_out_1khz_db 9.0309 0.002
*expect psrr_diff_50hz_db 7.9150 0.002
*expect psrr_diff_1khz_db 3.1426 0.002
vsup sup 0 dc 0 ac 1
rtop sup out 1k
rbottom out 0 1k
cpole out 0 318.3099n
rmidtop sup mid 100
rmidbottom mid 0 900
.control
ac dec 20 10 10k
let out_response = v(out) / v(sup)
let diff_response = (v(out) - v(mid)) / v(sup)
.include benches/measure/rejection.ngs
.endc
.end
