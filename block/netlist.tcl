# every cell, taps and fill included
write_verilog $::env(RESULTS_DIR)/6_final_all.v
