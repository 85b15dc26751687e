* Wake-up sequencer through d_cosim

.subckt sequencer clk rst_n enable en drive settle ready vdd vss

* Input buffers
* Equal in_low and in_high give one threshold at vdd/2, with no band in
* which the logic would see an unknown input.
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(enable vss)] [clk_d rst_n_d enable_d] sequencer_input
.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* Logic
* signoff writes the project root for $ROOT and links the file into the run
* folder, because ngspice lowers the case of a path in sim_args. Build it
* with make rtl first. Both vectors follow the port order of the module.
alogic [clk_d rst_n_d enable_d] [en_d drive_d settle_d ready_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* Output drivers
aoutputs [en_d drive_d settle_d ready_d] [en_out drive_out settle_out ready_out] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1.5n t_fall=1.5n
ren en_out en 1k
rdrive drive_out drive 1k
rsettle settle_out settle 1k
rready ready_out ready 1k

.ends sequencer
