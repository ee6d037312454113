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

# raw_bit settles up to bit_setup after the edge, and it cannot move before
# the strobe rises, which strobe_window holds 2.1 ns after the latch inputs.
set_input_delay    -max 4.0 -clock clk [get_ports raw_bit]
set_input_delay    -min 2.1 -clock clk [get_ports raw_bit]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
