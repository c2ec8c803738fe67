# ------------------------------------------------------------------
# constraint.sdc   trim_search clock, ports and derate
# ------------------------------------------------------------------

current_design trim_search

# clock
set period      10.0
set io_fraction 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.10 [get_clocks clk]

# ports
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  -max [expr {$period * $io_fraction}] -clock clk $inputs
set_input_delay  -min 0.0 -clock clk $inputs
set_output_delay [expr {$period * $io_fraction}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
