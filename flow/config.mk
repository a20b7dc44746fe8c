FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_SOURCE)))

export DESIGN_NAME = dwa
export DESIGN_NICKNAME = dwa
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dwa.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/dwa.sdc

# the flow drops SDC_FILE after synthesis, so the later steps read this one
export LOGIC_SDC = $(FLOW_SOURCE)/dwa.sdc

# corners at the ends of VDDD (1.62 to 1.98 V, -40 to 125 C)
# The kit's nearest views are ss at 1.60 V and ff at 1.95 V, and it has none at 125 C. At 1.60 V
# the -40 C cells are slower than the 100 C ones (temperature inversion), and at 1.95 V the -40 C
# registers are the faster ones, so both corners are cold.
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl

# derates and conb_1 padding in every step that times or legalises
export PRE_FLOORPLAN_TCL = $(FLOW_SOURCE)/stage.tcl
export PRE_GLOBAL_PLACE_TCL = $(FLOW_SOURCE)/stage.tcl
export PRE_DETAIL_PLACE_TCL = $(FLOW_SOURCE)/stage.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_SOURCE)/stage.tcl
export PRE_CTS_TCL = $(FLOW_SOURCE)/stage.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SOURCE)/stage.tcl

# buffer_ports picks a delay cell by default, which is slow for the raw bits' 5.5 ns window
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
