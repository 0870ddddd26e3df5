current_design cdc_demo

create_clock -name clk_a -period 5.0 [get_ports clk_a]
create_clock -name clk_b -period 7.0 [get_ports clk_b]
set_clock_groups -asynchronous -group clk_a -group clk_b

set_input_delay 1.0 -clock clk_a [get_ports {rst_a enable_a}]
set_output_delay 1.0 -clock clk_a [get_ports count_a*]
set_input_delay 1.4 -clock clk_b [get_ports rst_b]
set_output_delay 1.4 -clock clk_b [get_ports {pointer_b* count_b*}]
