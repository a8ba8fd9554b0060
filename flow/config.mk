export DESIGN_NAME = seq
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# the netlist that syn/seq.ys writes, the one cells/seq.spice is made from:
# orfs copies it and skips its own synthesis
ifeq ($(SEQ_NETLIST),)
$(error SEQ_NETLIST must name the synthesised netlist of rtl/seq.sv)
endif
export VERILOG_FILES = $(PROJECT_DIR)/rtl/seq.sv
export SYNTH_NETLIST_FILES = $(SEQ_NETLIST)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# repair at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the flow repairs without the 5% derate of flow/sta.tcl, which takes about
# 0.1 ns from a hold check with clock and data paths near 1 ns each
export HOLD_SLACK_MARGIN = 0.15

# the top level buffers every port of the sequencer already
export DONT_BUFFER_PORTS = 1

# 36.8 x 35.36 um core, room for one met4 and one met5 strap of the grid
export DIE_AREA = 0 0 46.92 46.24
export CORE_AREA = 5.06 5.44 41.86 40.8

export OR_SEED = 1
export NUM_CORES = 2
