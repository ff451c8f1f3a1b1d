# Test controller on the receiver model: logic bench and reset test in Icarus
.PHONY: logic logic-tests

logic:
	sh scripts/logic_bench.sh

# The figure reader takes exactly one whole-number line for each name, and fails on a
# missing log.
logic-tests:
	test "$$(sh scripts/logic_bench.sh --figure tests/cases/logic_log_good.log failures)" = 3
	test "$$(sh scripts/logic_bench.sh --figure tests/cases/logic_log_good.log checks)" = 190
	! sh scripts/logic_bench.sh --figure tests/cases/logic_log_missing.log failures
	! sh scripts/logic_bench.sh --figure tests/cases/logic_log_garbled.log failures
	! sh scripts/logic_bench.sh --figure tests/cases/logic_log_twice.log failures
	! sh scripts/logic_bench.sh --figure tests/cases/logic_log_none.log failures

UNIT_TESTS += logic-tests
