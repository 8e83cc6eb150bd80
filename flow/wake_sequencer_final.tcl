# Wake sequencer netlist with supplies

# Write every cell, taps and fill included, with its supply pins, since power-down leakage counts them
write_verilog -include_pwr_gnd $::env(RESULTS_DIR)/6_final_supplies.v
