export DESIGN_NAME     = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_ROOT)/rtl/sar_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc

# TIMING CORNERS
# Synthesis maps at tt. Repair sees the slow and fast corners that flow/sta.tcl reads back.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.5
