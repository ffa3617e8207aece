# PACKAGE TRACE
TRACE_LIB := $(wildcard channel/src/*.cpp)
TRACE_HDR := $(wildcard channel/src/*.hpp)
TRACE_TESTS := $(wildcard channel/tests/*.cpp)
TRACE_TEST_HDR := $(wildcard channel/tests/*.hpp) tests/common/check_core.hpp
TRACE_SCRATCH := build/trace/tests

# Fused multiply-adds are kept out, so the netlist digits do not depend on the host.
TRACE_FLAGS := $(CXXFLAGS) -ffp-contract=off

.PHONY: trace trace-netlist test-trace

trace: $(BIN)/babrx-trace $(BIN)/trace-tests

$(BIN)/babrx-trace: $(TRACE_LIB) $(TRACE_HDR) channel/tools/babrx_trace.cpp
	@mkdir -p $(BIN)
	$(CXX) $(TRACE_FLAGS) -Ichannel/src -o $@ $(TRACE_LIB) channel/tools/babrx_trace.cpp

$(BIN)/trace-tests: $(TRACE_LIB) $(TRACE_HDR) $(TRACE_TESTS) $(TRACE_TEST_HDR)
	@mkdir -p $(BIN)
	$(CXX) $(TRACE_FLAGS) -Ichannel/src -Itests/common -o $@ $(TRACE_LIB) $(TRACE_TESTS)

# circuits/trace.sp is committed output of this target.
trace-netlist: $(BIN)/babrx-trace
	$(BIN)/babrx-trace channel/stack.txt circuits/trace.sp

test-trace: trace
	rm -rf $(TRACE_SCRATCH) && mkdir -p $(TRACE_SCRATCH)
	$(BIN)/trace-tests channel/stack.txt circuits/trace.sp $(BIN)/babrx-trace $(TRACE_SCRATCH)

ALL += trace
TESTS += test-trace
