# pp_sequencer on sky130hd, stock flow
export DESIGN_NAME = pp_sequencer
export DESIGN_NICKNAME = pp_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pp_sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/pp_sequencer.sdc

# slow and fast corners, each repaired and reported
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
