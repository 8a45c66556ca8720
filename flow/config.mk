# ------------------------------------------------------------------------------
# config.mk: stock OpenROAD flow settings of the controller
# ------------------------------------------------------------------------------
export DESIGN_NAME     = controller
export DESIGN_NICKNAME = controller
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.6
export HOLD_SLACK_MARGIN = 0.15
export SYNTH_ARGS        = -noabc
export OR_SEED           = 1
