# DATASHEET
# doc/datasheet.md and its plots come from the last `signoff run signoff/babrx.toml`, which must
# have ended SIGNOFF PASS on this tree. DATASHEET_PYTHON runs it and must have matplotlib and numpy.
DATASHEET_PYTHON ?= /usr/bin/python3
DATASHEET_OUT ?= doc/datasheet.md

.PHONY: datasheet

datasheet: all
	$(DATASHEET_PYTHON) datasheet/make_datasheet.py --out $(DATASHEET_OUT)

.PHONY: test-datasheet

test-datasheet:
	python3 tests/datasheet_generator.py

TESTS += test-datasheet
