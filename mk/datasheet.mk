# DATASHEET
# doc/datasheet.md and its plots come from the last `signoff run signoff/babrx.toml`, which must
# have ended SIGNOFF PASS on a commit whose run inputs equal this tree's. DATASHEET_PYTHON runs it
# and must have matplotlib and numpy. Nothing is built, because every figure is read from the run.
DATASHEET_PYTHON ?= /usr/bin/python3
DATASHEET_OUT ?= doc/datasheet.md

.PHONY: datasheet

datasheet:
	$(DATASHEET_PYTHON) datasheet/make_datasheet.py --out $(DATASHEET_OUT)

.PHONY: test-datasheet

test-datasheet:
	python3 tests/datasheet_generator.py

TESTS += test-datasheet
