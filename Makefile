CORNER ?= tt
CONFIG := signoff/babrx.toml
CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra
BIN := build/bin

ALL :=
TESTS :=

.PHONY: all test lane blocks clean

# Each part of the project adds its build and test targets to ALL and TESTS.
include $(sort $(wildcard mk/*.mk))

all: $(ALL)

# Every test target runs even when an earlier one fails, and the counts are summed at the end.
test: all
	@bash tests/run.sh $(TESTS)

lane: all
	signoff sim $(CONFIG) lane --corner $(CORNER)

blocks: all
	for bench in channel slicer decision_loop clock_path front_end threshold; do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

clean:
	rm -rf build
