# mapid_ctrl through the stock ORFS flow on sky130hd (run by benches/flow.py)
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

ifeq ($(strip $(MAPID_SOURCES)),)
$(error MAPID_SOURCES is empty: benches/flow.py passes the Makefile's LOGIC_SOURCES)
endif

export DESIGN_NAME = mapid_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(MAPID_SOURCES)
export SDC_FILE = $(FLOW_DIR)/mapid_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
# no full-adder cells: their ripple chains missed the trim's product path by 2 ns at the slow corner
export ADDER_MAP_FILE :=
# area mapping: routed in three quarters of the time of speed mapping and still meets the slow corner
export ABC_AREA = 1

# sign-off's sky130hd corners: the flow repairs at the slow and the fast one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# a small block: room for hold buffers and an easy route (25 % and 50 % routed slower)
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export CORE_MARGIN = 4

# the smaller clock buffers keep every tree buffer within the SDC's fanout of 16
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# hold repaired with margin, since the fast corner gets nominal RC here
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export OR_SEED = 1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final.tcl
