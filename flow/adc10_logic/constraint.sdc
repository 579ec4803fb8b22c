current_design adc10_logic

set clock_period 250.0
set decision_late 200.0
set decision_early 125.0
set output_budget 50.0

create_clock -name clk -period $clock_period [get_ports clk]

# INPUTS
# The comparators decide in the clock-low half, so dp and dn move between 125 and 200 ns after
# the rising edge.
set_input_delay -max $decision_late -clock clk [get_ports {dp dn}]
set_input_delay -min $decision_early -clock clk [get_ports {dp dn}]

# rst_n is released with no relation to clk, so it is not timed. In cycle 0 every register except
# cycle[0] and first loads its own reset value, so only those two can see a release near an edge.
set_false_path -from [get_ports rst_n]

# OUTPUTS
set_output_delay $output_budget -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
