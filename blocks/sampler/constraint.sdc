current_design $::env(DESIGN_NAME)

set clock_period 5.0
set port_share 0.2

create_clock -name clock -period $clock_period [get_ports clk]

set inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports clk]]
set_input_delay [expr {$clock_period * $port_share}] -clock clock $inputs
set_output_delay [expr {$clock_period * $port_share}] -clock clock [all_outputs]
