current_design seq

set period 50.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# PD is asynchronous at the macro pin; its release is bounded like any input
set_input_delay [expr {$period * 0.2}] -clock clk [get_ports PD]
set_output_delay [expr {$period * 0.2}] -clock clk [get_ports {UG READY CLAMP}]
set_load 0.02 [get_ports {UG READY CLAMP}]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {CLK PD}]
