* driver loop broken at inn, shared by the driver loop decks

* Loop broken at inn, closed for DC through the inductor
Xdut inp inn out ib en vdd vss driver
Cload out vss 200p
Lbreak out inn 1e6
Cinject inn probe 1
Vprobe probe 0 dc 0 ac 1

.control
ac dec 50 1e3 1e9

* loop gain, and the feedforward path from the amplifier input to the gmf gate
let loop = -v(out) / v(inn)
let ffwd = v(xdut.ns) / v(inn)
.include benches/measure/driver_loop.ngs
.endc
