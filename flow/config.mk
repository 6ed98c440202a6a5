# isspeak_logic through the stock flow's asap7 platform

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export PLATFORM = asap7
export DESIGN_NAME = isspeak_logic
export DESIGN_NICKNAME = isspeak_logic
export VERILOG_FILES = $(sort $(wildcard $(FLOW_SOURCE)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# Synthesise at the slow corner and repair at both, since the stock flow times one corner otherwise
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Leave the carry chains to ABC, because the platform's half-adder map makes a ripple incrementer
# that the slow corner only just meets
export ADDER_MAP_FILE =

# repair targets, in ps
export SETUP_SLACK_MARGIN = 50
export HOLD_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.45

# global routing with half of each layer's capacity
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# per-corner slack report after the final extraction
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)/corners.tcl
