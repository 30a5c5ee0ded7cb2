FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = elkdroopclock_ctrl
export PLATFORM = sky130hd

# synthesis
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/elkdroopclock_ctrl.sdc

# abc takes its target in ps, and the div4 period sets it
export ABC_CLOCK_PERIOD_IN_PS = 3700

# the half-adder map leaves the div4 counter a ripple carry that misses 270 MHz at the slow corner
export ADDER_MAP_FILE :=

# corners, both beyond the specification's slow and fast ends in supply
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# timing repair
export HOLD_SLACK_MARGIN = 0.05

# port budgets follow the built tree, so the SDC is read again after clock tree synthesis
export CTRL_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_reports.tcl
