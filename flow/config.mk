FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds

export DESIGN_NAME = gs_sequencer
export DESIGN_NICKNAME = gs_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/gs_sequencer.sv
export SDC_FILE = $(FLOW_DIR)/gs_sequencer.sdc

# the flow would scrape the SDC's period in ns and read it as ps
export ABC_CLOCK_PERIOD_IN_PS = 5000000

# The platform's own copy of the cell layouts is older than the kit's, and its clkdlybuf4s15_1
# fails licon.8a in Magic. The platform sets GDS_FILES after this file is read, so override it.
override export GDS_FILES = $(KIT_GDS)

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 44.88
export PLACE_DENSITY = 0.35

# repair
export HOLD_SLACK_MARGIN = 0.15

# Port budgets count from the mean clock arrival, which exists only once the tree is built.
# post_cts.tcl reads the SDC again and repairs timing there instead.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

export OR_SEED = 1
