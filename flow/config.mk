LOGIC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tdc_histogram
export DESIGN_NICKNAME = tdc_histogram
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(LOGIC_FLOW)/../rtl/tdc_histogram.sv)
export SDC_FILE = $(LOGIC_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# The kit has no 1.62 V or 1.98 V view, so slow sits just below the channel's supply range
# and fast just inside it. At 1.60 V the -40 C view is slower than the 100 C one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
