# RECEIVE LOGIC
# The RTL is Verilated into a static archive, and the harness links it with the model library.
VERILATOR ?= verilator
LOGIC_RTL := $(sort $(wildcard rtl/*.sv))
LOGIC_OBJ := build/obj/logic
LOGIC_VDIR := $(LOGIC_OBJ)/verilated
LOGIC_VLIB := $(LOGIC_VDIR)/Vbabrx_logic__ALL.a $(LOGIC_VDIR)/libverilated.a
LOGIC_VROOT = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
LOGIC_INC = $(MODEL_INC) -Itb -isystem $(LOGIC_VDIR) -isystem $(LOGIC_VROOT)/include -isystem $(LOGIC_VROOT)/include/vltstd
LOGIC_HDR := $(wildcard tb/*.hpp)
LOGIC_COMMON := tb/link.cpp tb/train.cpp tb/options.cpp
# Parameter file of the testbench and make train, with the codes that the model's eye scan gives on it.
LOGIC_PARAMS := tests/cases/model/params_tt.txt
LOGIC_DELAY_CODE := 42
LOGIC_SKEW_CODE := 8
LOGIC_DEFINES := -DBABRX_LOGIC_PARAMS='"$(LOGIC_PARAMS)"' -DBABRX_LOGIC_DELAY_CODE=$(LOGIC_DELAY_CODE) \
	-DBABRX_LOGIC_SKEW_CODE=$(LOGIC_SKEW_CODE)

.PHONY: logic train logic-cells test-logic

logic: $(BIN)/babrx-train $(BIN)/logic-bench

$(LOGIC_VDIR)/Vbabrx_logic__ALL.a: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_VDIR)
	$(VERILATOR) --cc --build -j 4 -Wall --top-module babrx_logic -Mdir $(LOGIC_VDIR) \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" $(LOGIC_RTL) > $(LOGIC_VDIR)/build.log

$(LOGIC_VDIR)/libverilated.a: $(LOGIC_VDIR)/Vbabrx_logic__ALL.a

# mk/model.mk is read after this file, so the model's archive is named in a second expansion.
.SECONDEXPANSION:

$(BIN)/babrx-train: tb/babrx_train.cpp $(LOGIC_COMMON) $(LOGIC_HDR) $(LOGIC_VLIB) $$(MODEL_LIB)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $(LOGIC_INC) -o $@ tb/babrx_train.cpp $(LOGIC_COMMON) $(LOGIC_VLIB) $(MODEL_LIB) -pthread

$(BIN)/logic-bench: tb/logic_bench.cpp $(LOGIC_COMMON) $(LOGIC_HDR) $(LOGIC_VLIB) $$(MODEL_LIB) mk/logic.mk
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $(LOGIC_INC) $(LOGIC_DEFINES) -o $@ tb/logic_bench.cpp $(LOGIC_COMMON) $(LOGIC_VLIB) $(MODEL_LIB) -pthread

train: logic
	@mkdir -p build/train
	$(BIN)/babrx-train $(LOGIC_PARAMS) --delay-code $(LOGIC_DELAY_CODE) --skew-code $(LOGIC_SKEW_CODE) --lanes 16 \
		--trace build/train/trace.txt

test-logic: logic
	bash tb/run_tests.sh $(LOGIC_PARAMS)

ALL += logic
TESTS += test-logic

# CELL COUNT
# A quick synthesis onto the kit's RVT cells at TT, for the size of the logic before the flow.
LOGIC_LIB_DIR := $(FLOW_HOME)/platforms/asap7/lib/NLDM
LOGIC_CELL_LIBS := $(foreach group,SIMPLE AO OA INVBUF,$(LOGIC_OBJ)/lib/$(group).lib)

$(LOGIC_OBJ)/lib/%.lib:
	@mkdir -p $(dir $@)
	zcat $(LOGIC_LIB_DIR)/asap7sc7p5t_$*_RVT_TT_nldm_2*.lib.gz > $@

logic-cells: $(LOGIC_RTL) $(LOGIC_CELL_LIBS)
	yosys -q -l $(LOGIC_OBJ)/cells.log -p "read_slang $(LOGIC_RTL) --top babrx_logic; \
		synth -top babrx_logic -flatten; \
		dfflibmap -liberty $(LOGIC_LIB_DIR)/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib; \
		abc $(foreach lib,$(LOGIC_CELL_LIBS),-liberty $(lib)) -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7*; \
		opt_clean; tee -o $(LOGIC_OBJ)/cells.txt stat"
	@awk '/ cells$$/ {print "cells = " $$1} /DFF/ {flops += $$1} END {print "flip_flops = " flops}' $(LOGIC_OBJ)/cells.txt
