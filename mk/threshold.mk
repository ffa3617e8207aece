# THRESHOLD TESTBENCH TESTS
.PHONY: test-threshold

test-threshold:
	python3 tests/threshold_bench.py

TESTS += test-threshold
