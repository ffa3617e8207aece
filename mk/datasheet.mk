# DATASHEET
# doc/datasheet.md and its plots come from the last `signoff run signoff/babrx.toml`, which must
# have ended SIGNOFF PASS on this tree. The plots need matplotlib and numpy in DATASHEET_PYTHON.
DATASHEET_PYTHON ?= /usr/bin/python3
DATASHEET_OUT ?= doc/datasheet.md

.PHONY: datasheet

datasheet: all
	python3 datasheet/make_datasheet.py --plot-python $(DATASHEET_PYTHON) --out $(DATASHEET_OUT)

.PHONY: test-datasheet

test-datasheet:
	python3 tests/datasheet_generator.py

TESTS += test-datasheet
