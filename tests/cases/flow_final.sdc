current_design trim_search
create_clock -name clk -period 5.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {raw_bit}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
