# Test controller through the ORFS flow for ihp-sg13g2
.PHONY: flow flow-tests

flow:
	flow/run.sh

flow-tests:
	python3 tests/cases/flow_figures_test.py

UNIT_TESTS += flow-tests
