# saimp_ctrl on sky130hd
export DESIGN_NAME     = saimp_ctrl
export DESIGN_NICKNAME = saimp_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SAIMP_ROOT)/rtl/saimp_ctrl.sv
export SDC_FILE           = $(SAIMP_ROOT)/flow/saimp_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of the kit's Liberty, not at the typical one alone
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

export OR_SEED = 1
