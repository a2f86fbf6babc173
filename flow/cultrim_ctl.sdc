# Cultrim controller constraints

set period 15.625
set io_fraction 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Time the inputs against the clock
# CMP and EN are asynchronous, so their input delay only places the edge
# that the recovery and removal checks of the reset pins judge
set inputs [list [get_ports en] [get_ports cmp] [get_ports fast] [get_ports {code[*]}]]
set_input_delay [expr {$period * $io_fraction}] -clock clk $inputs
set_output_delay [expr {$period * $io_fraction}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
