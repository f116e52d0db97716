# CLOCKS
# div_clk runs at N = 16 through the search and the trim, up to about 170 MHz with band 0 at
# ff_cold, so it is timed at 5.5 ns and not at the reference period.
set reference_period 12.5
set divided_period   5.5
set io_fraction      0.2

create_clock -name clk -period $reference_period [get_ports clk]
create_clock -name div_clk -period $divided_period [get_ports div_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# PORTS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -max [expr {$io_fraction * $reference_period}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max [expr {$io_fraction * $reference_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# ASYNCHRONOUS INPUTS
# rst_n only clears the two reset pipes, which release it in step with their own clocks.
set_false_path -from [get_ports rst_n]

# late, vi_low and vi_high enter through two flops, so only their setup is kept as a bound.
set_false_path -hold -from [get_ports {late vi_low vi_high}]

# CROSSINGS
# Every path between the domains ends on a two-flop synchroniser, except the count, which is
# read only after the acknowledge has fallen. The paths keep a bound of one div_clk period,
# so the Gray edge count stays within one code, and their hold is not checked.
set_max_delay -ignore_clock_latency $divided_period -from [get_clocks clk] -to [get_clocks div_clk]
set_max_delay -ignore_clock_latency $divided_period -from [get_clocks div_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk]
