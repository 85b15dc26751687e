* swing measure, a negative swing shifted by a forward junction, the hold sum larger
*expect hold_pos_mv -10 0.001
*expect hold_neg_mv 76 0.001
*expect sum_hold_mv 66 0.001
*expect sum_return_mv 40 0.001
*expect sum_mv 66 0.001
vpos pos 0 pwl(0 0.9 1m 0.9 41m 1.09 61.5m 0.89 62m 0.89)
vneg neg 0 pwl(0 0.9 1m 0.9 41m 0.776 61.5m 0.95 62m 0.95)
vposin posin 0 pwl(0 0 1m 0 21m 2m 41m 2m 61m 0 62m 0)
vnegin negin 0 pwl(0 0 1m 0 21m -2m 41m -2m 61m 0 62m 0)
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
