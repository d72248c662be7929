current_design cal_logic

# The clock comes from a relaxation oscillator of a few kHz at most. We constrain it at 1 us,
# over a hundred times faster, so that neither corner nor wire model can leave a real path short.
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 5.0 [get_clocks clk]

# inputs are asynchronous or static, and every output drives a slow analog input
set_input_delay [expr {0.2 * $period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
