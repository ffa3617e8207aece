export PLATFORM = asap7
export DESIGN_NAME = lane_unit

export VERILOG_FILES = $(filter-out %/babrx_logic.sv %/regs.sv,$(sort $(wildcard $(BABRX_RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BABRX_FLOW_DIR)/lane_unit/constraint.sdc

# CORNERS
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
# Cells spread over most of the core rather than packed, which leaves the detailed router less
# to repair.
export PLACE_DENSITY = 0.45
export IO_CONSTRAINTS = $(BABRX_FLOW_DIR)/lane_unit/pins.tcl
export PDN_TCL = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
# M6 and above are left to the top, for its supply grid and for wires over the lanes.
export MAX_ROUTING_LAYER = M5

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 0

# REPORTS
# No row reads the flow's own reports at each stage or its static drop analysis, so both are
# left out; the timing of the routed lane is read by flow/report.tcl.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# TIMING BEFORE DETAILED ROUTING
# The global route's parasitics are written out, so that flow/run.sh times the lane before it is
# detail-routed.
export POST_GLOBAL_ROUTE_TCL = $(BABRX_FLOW_DIR)/lane_unit/grt_parasitics.tcl
