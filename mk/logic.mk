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
LOGIC_PARAMS := tests/cases/model/synthetic.txt
LOGIC_DELAY_CODE := 64
LOGIC_SKEW_CODE := 8
LOGIC_DEFINES := -DBABRX_LOGIC_PARAMS='"$(LOGIC_PARAMS)"' -DBABRX_LOGIC_DELAY_CODE=$(LOGIC_DELAY_CODE) \
	-DBABRX_LOGIC_SKEW_CODE=$(LOGIC_SKEW_CODE)

.PHONY: logic train

logic: $(BIN)/babrx-train $(BIN)/logic-bench

$(LOGIC_VDIR)/Vbabrx_logic__ALL.a: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_VDIR)
	$(VERILATOR) --cc --build -j 2 -Wall --top-module babrx_logic -Mdir $(LOGIC_VDIR) \
		-MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O1" $(LOGIC_RTL) > $(LOGIC_VDIR)/build.log

$(LOGIC_VDIR)/libverilated.a: $(LOGIC_VDIR)/Vbabrx_logic__ALL.a

$(BIN)/babrx-train: tb/babrx_train.cpp $(LOGIC_COMMON) $(LOGIC_HDR) $(LOGIC_VLIB) $(MODEL_LIB)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $(LOGIC_INC) -o $@ tb/babrx_train.cpp $(LOGIC_COMMON) $(LOGIC_VLIB) $(MODEL_LIB) -pthread

$(BIN)/logic-bench: tb/logic_bench.cpp $(LOGIC_COMMON) $(LOGIC_HDR) $(LOGIC_VLIB) $(MODEL_LIB) mk/logic.mk
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $(LOGIC_INC) $(LOGIC_DEFINES) -o $@ tb/logic_bench.cpp $(LOGIC_COMMON) $(LOGIC_VLIB) $(MODEL_LIB) -pthread

train: logic
	$(BIN)/babrx-train $(LOGIC_PARAMS) --delay-code $(LOGIC_DELAY_CODE) --skew-code $(LOGIC_SKEW_CODE) --lanes 16

ALL += logic
