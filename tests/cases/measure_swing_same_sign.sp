* swing measure, both inputs positive, no figure
*absent sum_mv
*absent hold_neg_mv
vpos pos 0 pwl(0 0.9 1m 0.9 41m 1.095 61.5m 0.894 62m 0.894)
vneg neg 0 pwl(0 0.9 1m 0.9 41m 1.095 61.5m 0.894 62m 0.894)
vposin posin 0 pwl(0 0 1m 0 21m 2m 41m 2m 61m 0 62m 0)
vnegin negin 0 pwl(0 0 1m 0 21m 2m 41m 2m 61m 0 62m 0)
.control
tran 10u 62m
let pos_out = v(pos)
let neg_out = v(neg)
let pos_in = v(posin)
let neg_in = v(negin)
let start_at = 1m
let hold_at = 41m
let return_at = 61.5m
.include benches/measure/swing.ngs
.endc
.end
