current_design tour

# The platform reads the synthesis period from a line that sets clk_period.
set clk_period 5.0
set io_fraction 0.2

create_clock -name clock -period $clk_period [get_ports clk]

set_input_delay [expr {$clk_period * $io_fraction}] -clock clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clock [all_outputs]
