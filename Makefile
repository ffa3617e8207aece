CORNER ?= tt
CONFIG := signoff/babrx.toml
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
BIN := build/bin

MEAS_LIB := $(wildcard meas/src/*.cpp)
MEAS_HDR := $(wildcard meas/include/babrx/*.hpp)
MEAS_TESTS := $(wildcard meas/tests/*.cpp)
MEAS_TEST_HDR := $(wildcard meas/tests/*.hpp)

.PHONY: lane blocks meas test clean

lane: meas
	signoff sim $(CONFIG) lane --corner $(CORNER)

blocks: meas
	for bench in channel slicer decision_loop clock_path front_end; do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

meas: $(BIN)/babrx-meas $(BIN)/meas-tests

$(BIN)/babrx-meas: $(MEAS_LIB) $(MEAS_HDR) meas/tools/babrx_meas.cpp
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imeas/include -o $@ $(MEAS_LIB) meas/tools/babrx_meas.cpp

$(BIN)/meas-tests: $(MEAS_LIB) $(MEAS_HDR) $(MEAS_TESTS) $(MEAS_TEST_HDR)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imeas/include -o $@ $(MEAS_LIB) $(MEAS_TESTS)

# The RC waveforms of the tests are made here from their deck rather than committed.
CASES := build/cases/meas

$(CASES)/rc_tran.txt: tests/cases/meas/rc_pulse.sp $(wildcard tests/cases/meas/*.txt)
	rm -rf $(CASES) && mkdir -p $(CASES)
	cp tests/cases/meas/* $(CASES)/
	cd $(CASES) && ngspice -b rc_pulse.sp > rc_pulse.log 2>&1
	test -s $(CASES)/rc_ac.txt && test -s $(CASES)/rc_tran.txt

test: meas $(CASES)/rc_tran.txt
	$(BIN)/meas-tests $(CASES)

clean:
	rm -rf build
