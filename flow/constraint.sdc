# ------------------------------------------------------------------------------
# constraint.sdc: controller timing at 5 MHz
# ------------------------------------------------------------------------------
current_design controller

set period          200.0
set residue_delay   50.0
set packet_clk_to_q 5.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Analog inputs
# RES settles within the residue comparator's delay limit after the falling
# edge, and PKT one register delay after it. The packet block's register is
# a kit flop driving a short wire, well inside 5 ns at every corner. Neither
# input can move before the falling edge, which sets the early arrival.
set_input_delay -max [expr {0.5 * $period + $residue_delay}]   -clock clk [get_ports res]
set_input_delay -min [expr {0.5 * $period}]                    -clock clk [get_ports res]
set_input_delay -max [expr {0.5 * $period + $packet_clk_to_q}] -clock clk [get_ports pkt]
set_input_delay -min [expr {0.5 * $period}]                    -clock clk [get_ports pkt]

# Reset and mode
# RST_N and MODE are asynchronous and reach only their synchronizers, whose
# outputs are timed as ordinary register paths. MODE is static in use.
set_input_delay 0 -clock clk [get_ports {rst_n mode*}]
set_false_path -from [get_ports {rst_n mode*}]

# Outputs
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
