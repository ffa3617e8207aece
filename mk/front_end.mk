# FRONT-END DECK TESTS
.PHONY: test-front-end

test-front-end:
	python3 tests/front_end_shelf.py

TESTS += test-front-end
