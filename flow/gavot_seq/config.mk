# Sequencer on sky130hd, through the stock flow

export DESIGN_NAME = gavot_seq
export DESIGN_NICKNAME = gavot_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(GAVOT_ROOT)/rtl/gavot_seq.sv
export SDC_FILE = $(GAVOT_ROOT)/flow/gavot_seq/gavot_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners at the ends of vccd (1.62 to 1.98 V), nearest kit views
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.05

export POST_FINAL_REPORT_TCL = $(GAVOT_ROOT)/flow/gavot_seq/corner_slack.tcl
