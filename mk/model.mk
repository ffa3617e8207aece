# C++ MODEL
# A tool that drives the lane model links the library and the objects it needs with
#   $(CXX) $(CXXFLAGS) $(MODEL_INC) -o TOOL SOURCES $(MODEL_LIB)
# after `make model-lib`. The archive also holds the babrx-meas pieces the model uses
# (wrdata tables, bit files, numbers, the command line), so nothing else is linked.
MODEL_INC := -Imodel/include -Imeas/include
MODEL_LIB := build/lib/libbabrx-model.a
MODEL_OBJ := build/obj/model
MODEL_SRC := $(wildcard model/src/*.cpp)
MODEL_HDR := $(wildcard model/include/babrx/model/*.hpp) $(wildcard meas/include/babrx/*.hpp)
MODEL_MEAS := pattern wrdata number command
MODEL_OBJECTS := $(patsubst model/src/%.cpp,$(MODEL_OBJ)/%.o,$(MODEL_SRC)) \
	$(patsubst %,$(MODEL_OBJ)/meas_%.o,$(MODEL_MEAS))
MODEL_TESTS := $(wildcard model/tests/*.cpp)
MODEL_TEST_HDR := $(wildcard model/tests/*.hpp) tests/common/check_core.hpp

.PHONY: model model-lib model-build test-model

model-lib: $(MODEL_LIB)
model-build: $(BIN)/babrx-model $(BIN)/model-tests

$(MODEL_OBJ)/%.o: model/src/%.cpp $(MODEL_HDR)
	@mkdir -p $(MODEL_OBJ)
	$(CXX) $(CXXFLAGS) $(MODEL_INC) -c -o $@ $<

$(MODEL_OBJ)/meas_%.o: meas/src/%.cpp $(MODEL_HDR)
	@mkdir -p $(MODEL_OBJ)
	$(CXX) $(CXXFLAGS) $(MODEL_INC) -c -o $@ $<

$(MODEL_LIB): $(MODEL_OBJECTS)
	@mkdir -p $(dir $@)
	rm -f $@
	ar rcs $@ $^

$(BIN)/babrx-model: model/tools/babrx_model.cpp $(MODEL_LIB)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $(MODEL_INC) -o $@ $< $(MODEL_LIB)

$(BIN)/model-tests: $(MODEL_TESTS) $(MODEL_TEST_HDR) $(MODEL_LIB)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $(MODEL_INC) -Itests/common -o $@ $(MODEL_TESTS) $(MODEL_LIB)

test-model: model-build
	$(BIN)/model-tests tests/cases/model

# Eye of the module on a parameter file, by default the one made at tt (make params CORNER=tt).
MODEL_PARAMS ?= tests/cases/model/params_tt.txt
LANES ?= 16

model: model-build
	@mkdir -p build/model
	$(BIN)/babrx-model eye $(MODEL_PARAMS) --lanes $(LANES) \
		--contour build/model/contour.txt --bathtub build/model/bathtub.txt

ALL += model-build
TESTS += test-model
