export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(LAHMON_ROOT)/rtl/trim_search.sv
export SDC_FILE           = $(LAHMON_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The kit has no 1.98 V library, so the fast corner is the fastest one that it has.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOOR PLAN AND REPAIR
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.6
export HOLD_SLACK_MARGIN = 0.1
