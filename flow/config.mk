export PLATFORM = asap7
export DESIGN_NAME = babrx_logic
export DESIGN_NICKNAME = babrx_logic

export VERILOG_FILES = $(BABRX_RTL_DIR)/babrx_logic.sv $(BABRX_RTL_DIR)/regs.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BABRX_FLOW_DIR)/constraint.sdc

# LANE MACRO
# lane_unit is hardened first from lane_unit/config.mk, in BABRX_LANE_RESULTS, and placed 16
# times. Synthesis takes its ports from the Liberty abstract, so its RTL is left out here.
export ADDITIONAL_LEFS = $(BABRX_LANE_RESULTS)/lane_unit.lef
export ADDITIONAL_LIBS = $(BABRX_LANE_RESULTS)/lane_unit_slow.lib
export ADDITIONAL_GDS = $(BABRX_LANE_RESULTS)/6_final.gds
export MACRO_PLACEMENT_TCL = $(BABRX_FLOW_DIR)/macros.tcl
export PDN_TCL = $(PLATFORM_DIR)/openRoad/pdn/BLOCKS_grid_strategy.tcl

# CORNERS
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES) $(BABRX_LANE_RESULTS)/lane_unit_slow.lib
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES) $(BABRX_LANE_RESULTS)/lane_unit_fast.lib

# FLOORPLAN
# Two rows of eight lanes, 2 um apart, with a strip between the rows for regs, the clock trees
# and the register bus. flow/run.sh sizes the die from the hardened lane (BABRX_DIE_AREA and
# BABRX_CORE_AREA), and macros.tcl places the lanes.
export DIE_AREA = $(BABRX_DIE_AREA)
export CORE_AREA = $(BABRX_CORE_AREA)
export MACRO_PLACE_HALO = 1 1
export IO_CONSTRAINTS = $(BABRX_FLOW_DIR)/pins.tcl
export PLACE_DENSITY = 0.5
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
# Each lane drives its own pins of the top and is driven by them, so the ports need no buffers.
export DONT_BUFFER_PORTS = 1

# CLOCK TREES
# The trees run up to 170 um from the clock pins to the lanes' pins, so they are buffered at most
# every 40 um; unbuffered, their wires alone took over 100 ps to the far lanes.
export CTS_BUF_DISTANCE = 40

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 0

# REPORTS
# No row reads the flow's own reports at each stage or its static drop analysis, so both are
# left out; the timing of the routed top is read by flow/report.tcl.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
