# ------------------------------------------------------------------------------
# timing.tcl: routed controller timed at the slow and fast corners
# ------------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Worst over both corners, in seconds
set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
puts [format "setup_slack_ns = %.4f" [expr {$setup * 1e9}]]
puts [format "hold_slack_ns = %.4f" [expr {$hold * 1e9}]]
