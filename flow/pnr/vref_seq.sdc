# Sequencer constraints

current_design vref_seq

# Gated 1 MHz clock
create_clock -name clk_g -period 1000 [get_ports clk_g]
set_clock_uncertainty -setup 0.2 [get_clocks clk_g]
set_clock_uncertainty -hold 0.05 [get_clocks clk_g]

# Drive and load of the macro around the sequencer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Release of rst_n is asynchronous to the flops, so it gets a bound
# instead of an input delay and no removal check. The bound to boost
# includes that port's 100 ns output delay.
set_max_delay 100 -ignore_clock_latency -from [get_ports rst_n] -to [all_registers -async_pins]
set_max_delay 200 -ignore_clock_latency -from [get_ports rst_n] -to [get_ports boost]
set_false_path -hold -from [get_ports rst_n]

# Phases feed the analog switch drivers
set_output_delay -max 100 -clock clk_g [all_outputs]
set_output_delay -min 0 -clock clk_g [all_outputs]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
