export DESIGN_NAME = niaquad_seq
export DESIGN_NICKNAME = niaquad_seq
export PLATFORM = sky130hd

FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/niaquad_seq.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the behavioural clock gate is replaced by the kit's integrated clock gate before flattening
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)clock_gate.tcl

# slow and fast corners for repair and reports; synthesis stays on the typical library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# small fixed floorplan: the power straps of the platform grid need a core of some 50 um
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.35

export NUM_CORES = 2
