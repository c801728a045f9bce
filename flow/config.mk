# ref_cal on sky130hd
export REF_CAL_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = ref_cal
export DESIGN_NICKNAME = ref_cal
export PLATFORM        = sky130hd

export VERILOG_FILES = $(REF_CAL_FLOW)/../rtl/ref_cal.sv
export SDC_FILE      = $(REF_CAL_FLOW)/ref_cal.sdc

# repair and time at both ends of the supply and temperature range
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
