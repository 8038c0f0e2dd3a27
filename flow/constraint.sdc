# kurtrim_sar timing constraints
current_design kurtrim_sar

# Bench clock
# The search runs from the 100 kHz bench clock, and we constrain it at its
# real 10 us period. Register paths then have microseconds of slack, and no
# faster clock is assumed.
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
# Each output drives one switch gate and one inverter in the analog part.
# With the route we round that up to 10 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# cmp comes from the slicer, and rst_n (en) and sleep from outside the block.
# None is related to clk, and each has its own two-flop synchroniser inside.
# We bound the path from the pin to the first flops at 2 ns, far below the
# period, to keep the inputs off long routes. The input delay of 0 only starts
# that bound at the pin. Hold and removal checks are dropped because they mean
# nothing without a clock relation.
set asynchronous_inputs [get_ports {cmp rst_n sleep}]
set_input_delay 0 -clock clk $asynchronous_inputs
set_max_delay 2 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Outputs
# t, cal, az, on and done steer the analog circuit, which settles over
# microseconds before the next decision. They are timed against the whole
# period with no outside delay.
set_output_delay 0 -clock clk [all_outputs]
