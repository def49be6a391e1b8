# Divrise controller on sky130hd

export DESIGN_NAME = controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/controller.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# time at both extremes
# The cold views are taken at both ends. At 1.60 V the cold ss view is slower than the hot one (temperature
# inversion), and the cold ff view gives the least hold slack.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Buffer the ports with buf_2, because the delay buffer that buffer_ports picks by itself takes 0.3 ns more of the
# select lines' 4 ns at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Repair hold to 0.1 ns at the fast corner, so the derated check keeps some room.
export HOLD_SLACK_MARGIN = 0.1

# fixed seed
export OR_SEED = 7
