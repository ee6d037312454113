# ==============================================================================
# constraint.sdc    Clock, port delays and derate of trim_search
# ==============================================================================

current_design trim_search

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# Synthesis takes its period from this line, so keep its form.
set clk_period 5.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs [all_inputs -no_clocks]

set_input_delay    [expr {$clk_period * $io_fraction}] -clock clk $inputs
set_output_delay   [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]
set_driving_cell   -lib_cell sg13g2_buf_2 -pin X $inputs
set_load           0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
