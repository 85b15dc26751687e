* channel linearity at both polarities

.include spice/preamp.spice
.include spice/channel.spice
.include spice/sequencer.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xrst rst_n bench_reset

* 80 clock cycles cover the wake-up, then the clock stops, so that the
* long run does not step through every clock edge
vclk clock_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u 80)
rclk clock_source clk 1k

* enable request at 5 us
venable enable_src 0 pwl(0 0 5u 0 5.005u {vdd})
renable enable_src enable 1k
xseq clk rst_n enable en drive settle ready vdd 0 sequencer

* 300 mV offset arriving while off, then plus or minus 2 mV over 20 ms,
* held 20 ms and back to zero over 20 ms, one channel each way and a third
* with no input, whose own drift after the wake-up is taken off the other two
vbody body 0 {vdd/2}
voffset bodyo body pwl(0 -0.3 2u -0.3 3u 0.3)
vpos posp bodyo pwl(0 0 1m 0 21m 2m 41m 2m 61m 0)
vneg negp bodyo pwl(0 0 1m 0 21m -2m 41m -2m 61m 0)
xelp_pos elp_pos posp electrode offset=0
xeln_pos eln_pos body electrode offset=0
xelp_neg elp_neg negp electrode offset=0
xeln_neg eln_neg body electrode offset=0
xelp_ref elp_ref bodyo electrode offset=0
xeln_ref eln_ref body electrode offset=0

xpos elp_pos eln_pos out_pos iref_pos en drive settle vdd 0 channel
xneg elp_neg eln_neg out_neg iref_neg en drive settle vdd 0 channel
xzero elp_ref eln_ref out_ref iref_ref en drive settle vdd 0 channel
xref_pos iref_pos reference
xref_neg iref_neg reference
xref_ref iref_ref reference
cbus_pos out_pos 0 200p
cbus_neg out_neg 0 200p
cbus_ref out_ref 0 200p

.control
* The times below must follow the ramp sources above.
save out_pos out_neg out_ref posp negp bodyo
tran 1u 62m 0 20u
let pos_out = v(out_pos) - v(out_ref)
let neg_out = v(out_neg) - v(out_ref)
let pos_in = v(posp) - v(bodyo)
let neg_in = v(negp) - v(bodyo)
let start_at = 1m
let hold_at = 41m
let return_at = 61.5m
.include benches/measure/swing.ngs
.endc
.end
