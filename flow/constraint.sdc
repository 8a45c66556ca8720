# ------------------------------------------------------------------------------
# constraint.sdc: controller timing at 5 MHz
# ------------------------------------------------------------------------------
current_design controller

set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# PKT and RES settle by the falling edge, half a period ahead
set_input_delay  [expr {0.5 * $period}] -clock clk [get_ports {pkt res}]
set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports rst_n]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
