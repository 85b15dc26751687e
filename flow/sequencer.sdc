# Sequencer constraints

# Bench clock
# The 1 MHz clock comes from the microcontroller, and setup keeps 2 ns for its
# jitter. Hold compares one edge with itself and keeps 0.1 ns.
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 2.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Outputs
# en and settle drive the analog blocks and ready goes to the microcontroller,
# which samples it on the same clock. A fifth of the period is kept outside.
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Asynchronous inputs
# rst_n and enable reach nothing but the asynchronous clear and set pins of the
# registers. Their release is free of any clock, because the synchronizer's first
# stage takes the metastability and every other register loads its reset value
# while request is low. Recovery and removal against clk are therefore not real
# checks. The clear must still reach every register within 10 ns of the port, so
# that ready falls well inside the 100 ns the channel allows after enable falls.
set asynchronous_inputs [get_ports {rst_n enable}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay 10 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
