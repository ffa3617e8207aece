export PLATFORM = asap7
export DESIGN_NAME = babrx_logic
export DESIGN_NICKNAME = babrx_logic

export VERILOG_FILES = $(BABRX_RTL_DIR)/babrx_logic.sv $(BABRX_RTL_DIR)/regs.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BABRX_FLOW_DIR)/constraint.sdc

# LANE MACRO
# The lane is hardened first from babrx_lane/config.mk, in BABRX_LANE_RESULTS, and placed 16 times.
# Synthesis takes its ports from the Liberty abstract, so its RTL is left out here.
export ADDITIONAL_LEFS = $(BABRX_LANE_RESULTS)/babrx_lane.lef
export ADDITIONAL_LIBS = $(BABRX_LANE_RESULTS)/babrx_lane_slow.lib
export ADDITIONAL_GDS = $(BABRX_LANE_RESULTS)/6_final.gds
export MACRO_PLACEMENT_TCL = $(BABRX_FLOW_DIR)/macros.tcl
export PDN_TCL = $(PLATFORM_DIR)/openRoad/pdn/BLOCKS_grid_strategy.tcl

# CORNERS
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES) $(BABRX_LANE_RESULTS)/babrx_lane_slow.lib
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES) $(BABRX_LANE_RESULTS)/babrx_lane_fast.lib

# FLOORPLAN
# Two rows of eight lanes near the long edges, with regs between them. The strip between each
# row and the edge takes the port buffers of the demux words and the lane controls.
export DIE_AREA = 0 0 330 140
export CORE_AREA = 2 2 328 138
export MACRO_PLACE_HALO = 4 4
export IO_CONSTRAINTS = $(BABRX_FLOW_DIR)/pins.tcl
export PLACE_DENSITY = 0.5
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 0

# REPORTS
# The static drop analysis of the final report is left out, because no row reads it.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
