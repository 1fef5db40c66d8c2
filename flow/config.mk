FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = cambra_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cambra_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/cambra_ctrl.sdc

# The flow starts from the netlist that the transistor benches simulate
# (make ctrl). The flow's own synthesis maps the clock-path gates to other
# cells and sizes.
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/ctrl/cambra_ctrl.v

# LIBERTY
# The platform's copy is older than the kit's and names other footprints, so
# every corner reads the kit.
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK PATH
# The path from CLK and RWLR to the latch gates, the phases and PCH_B must stay
# the cells that the transistor benches simulate. The hooks lock the netlist,
# skip the clock tree and leave the port buffers out.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/lock_netlist.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/skip_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# REPAIR
# A setup margin above zero makes repair chase the latches that borrow. A hold
# margin above zero makes repair buffer the locked hold delay cells, which
# stops it (RSZ-3009); the hold of the input latches is the delay cells' job.
export SETUP_SLACK_MARGIN = 0
export HOLD_SLACK_MARGIN = 0

export OR_SEED = 1
