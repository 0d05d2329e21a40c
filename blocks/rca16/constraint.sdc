current_design $::env(DESIGN_NAME)

# virtual clock: the adder holds no register, so its ports are timed against this clock
set clock_period 5.0
set port_share 0.2

create_clock -name virtual_clock -period $clock_period

set_input_delay [expr {$clock_period * $port_share}] -clock virtual_clock [all_inputs]
set_output_delay [expr {$clock_period * $port_share}] -clock virtual_clock [all_outputs]
