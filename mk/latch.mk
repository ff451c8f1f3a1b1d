# latch: known-answer tests of the offset measurement
.PHONY: latch-tests
latch-tests:
	python3 tests/cases/latch_offset_tests.py

UNIT_TESTS += latch-tests
