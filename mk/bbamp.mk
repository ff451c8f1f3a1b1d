# bbamp bench measurements and block corners
.PHONY: bbamp-unit bbamp-corners

UNIT_TESTS += bbamp-unit

bbamp-unit:
	python3 tests/cases/bbamp_bench_test.py

bbamp-corners:
	for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim bench/blocks.toml bbamp --corner $$corner || exit 1; \
	done
