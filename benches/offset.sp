* channel output offset after wake-up

.include spice/preamp.spice
.include spice/channel.spice
.include spice/sequencer.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
xref iref reference
xclk clk bench_clock
xrst rst_n bench_reset

* enable request at 5 us
venable enable_src 0 pwl(0 0 5u 0 5.005u {vdd})
renable enable_src enable 1k
xseq clk rst_n enable en drive settle ready vdd 0 sequencer

* offset moves from -0.3 V to 0.3 V while the channel is off
vbody body 0 {vdd/2}
voffset bodyp body pwl(0 -0.3 2u -0.3 3u 0.3)
xelp elp bodyp electrode offset=0
xeln eln body electrode offset=0

xchannel elp eln out iref en drive settle vdd 0 channel
cbus out 0 200p

.control
* The offset is read 200 us after enable, so it carries 100 times the OTA
* input difference left at the release of the fast-settle reset.
save out xchannel.vmid
tran 50n 206u 0 100n
let out_wave = v(out)
let vmid_wave = v(xchannel.vmid)
let offset_at = 205u
.include benches/measure/offset.ngs
.endc
.end
