# MEASUREMENT TOOL
MEAS_LIB := $(wildcard meas/src/*.cpp)
MEAS_HDR := $(wildcard meas/include/babrx/*.hpp)
MEAS_TESTS := $(wildcard meas/tests/*.cpp)
MEAS_TEST_HDR := $(wildcard meas/tests/*.hpp) tests/common/check_core.hpp

.PHONY: meas test-meas

meas: $(BIN)/babrx-meas $(BIN)/meas-tests

$(BIN)/babrx-meas: $(MEAS_LIB) $(MEAS_HDR) meas/tools/babrx_meas.cpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imeas/include -o $@ $(MEAS_LIB) meas/tools/babrx_meas.cpp

$(BIN)/meas-tests: $(MEAS_LIB) $(MEAS_HDR) $(MEAS_TESTS) $(MEAS_TEST_HDR)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imeas/include -Itests/common -o $@ $(MEAS_LIB) $(MEAS_TESTS)

# The RC waveforms of the tests are made here from their deck rather than committed.
MEAS_CASES := build/cases/meas

$(MEAS_CASES)/rc_tran.txt: tests/cases/meas/rc_pulse.sp $(wildcard tests/cases/meas/*.txt)
	rm -rf $(MEAS_CASES) && mkdir -p $(MEAS_CASES)
	cp tests/cases/meas/* $(MEAS_CASES)/
	cd $(MEAS_CASES) && ngspice -b rc_pulse.sp > rc_pulse.log 2>&1
	test -s $(MEAS_CASES)/rc_ac.txt && test -s $(MEAS_CASES)/rc_tran.txt

test-meas: meas $(MEAS_CASES)/rc_tran.txt
	$(BIN)/meas-tests $(MEAS_CASES)

ALL += meas
TESTS += test-meas
