# Wake sequencer constraints

current_design wake_sequencer

# Clock from the 16 MHz reference
create_clock -name reference -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks reference]
set_clock_uncertainty -hold 0.05 [get_clocks reference]

# Derate every cell and net by 5%
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Drive and load the ports
set_input_transition 1.0 [all_inputs]
set_load 0.02 [all_outputs]

# en is asynchronous to the reference and its release is synchronised by two flops, so bound its clearing paths to 10 ns and drop their hold and removal checks
set_input_delay 0 -clock reference [get_ports en]
set_max_delay 10 -from [get_ports en] -ignore_clock_latency
set_false_path -hold -from [get_ports en]

# Time the outputs against the next reference edge
set_output_delay 0 -clock reference [all_outputs]
