# Test controller: Icarus testbench, lint, Verilator build for d_cosim

RTL_SOURCES := rtl/test_controller.sv
COSIM_SOURCES := $(RTL_SOURCES) rtl/test_controller_cosim.sv
COSIM_LIBRARY := build/cosim/test_controller_cosim.so

.PHONY: cosim controller-tests controller-lint controller-readout-tests testmux-recipe-tests

cosim: $(COSIM_LIBRARY)

# vlnggen names its output after the first source ending in .v, so with .sv
# sources it writes ".so", which we rename.
$(COSIM_LIBRARY): $(COSIM_SOURCES)
	rm -rf build/cosim/vlnggen
	mkdir -p build/cosim/vlnggen
	cd build/cosim/vlnggen && ngspice vlnggen -- --top-module test_controller_cosim \
	  $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > build.log 2>&1 || { tail -20 build.log; exit 1; }
	test -f build/cosim/vlnggen/.so || { tail -20 build/cosim/vlnggen/build.log; exit 1; }
	mv build/cosim/vlnggen/.so $@

controller-tests: controller-lint
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o build/rtl/tb_test_controller.vvp \
	  rtl/tb_test_controller.sv $(RTL_SOURCES)
	vvp -n build/rtl/tb_test_controller.vvp | tee build/rtl/tb_test_controller.log
	grep -q "^controller tests: [0-9]* checks, 0 failures" build/rtl/tb_test_controller.log

controller-lint:
	verilator --lint-only -Wall --top-module test_controller_cosim $(COSIM_SOURCES)

# Bench recipe cases run in plain ngspice with $ROOT set. A case lists
# "* expect: NAME = VALUE" (within TOLERANCE), "* expect: Error: ..." and
# "* absent: NAME" lines. Any other error line fails it, and so does a case
# without expectations.
RTL_CASE_CHECK = awk -v tolerance=$(1) ' \
  FNR == NR { \
    if ($$0 ~ /^\* expect: [a-z_0-9]+ = /) want[$$3] = $$5; \
    else if ($$0 ~ /^\* expect: (Error|frame): /) { sub(/^\* expect: /, ""); error[$$0] = 1 } \
    else if ($$0 ~ /^\* absent: /) absent[$$3] = 1; \
    next } \
  /^[a-z_0-9]+ = / { got[$$1] = $$3 } \
  /^Error: / && !/^Error: measure/ { seen[$$0] = 1 } \
  /^frame: / { seen[$$0] = 1 } \
  END { \
    bad = 0; checks = 0; \
    for (name in want) { checks++; \
      if (!(name in got)) { print "  missing " name; bad = 1; continue } \
      limit = tolerance * (want[name] < 0 ? -want[name] : want[name]); \
      difference = got[name] - want[name]; if (difference < 0) difference = -difference; \
      if (difference > limit) { print "  " name " = " got[name] ", want " want[name]; bad = 1 } } \
    for (line in error) { checks++; if (!(line in seen)) { print "  no line: " line; bad = 1 } } \
    for (line in seen) if (!(line in error)) { print "  unexpected: " line; bad = 1 } \
    for (name in absent) { checks++; if (name in got) { print "  unexpected " name; bad = 1 } } \
    if (checks == 0) { print "  no expectations"; bad = 1 } \
    exit bad }'

define RTL_RUN_CASES
	@mkdir -p build/rtl/cases
	@test -n "$(1)" || { echo "no cases"; exit 1; }
	@failed=0; for case in $(1); do \
	  log=build/rtl/cases/$$(basename $$case .spice).log; \
	  ROOT=$(CURDIR) ngspice -b $$case > $$log 2>&1; \
	  if $(call RTL_CASE_CHECK,$(2)) $$case $$log; then echo "pass $$case"; \
	  else echo "FAIL $$case (log $$log)"; failed=1; fi; \
	done; exit $$failed
endef

controller-readout-tests:
	$(call RTL_RUN_CASES,$(wildcard tests/cases/controller_readout_*.spice),0)

testmux-recipe-tests:
	$(call RTL_RUN_CASES,$(wildcard tests/cases/testmux_*.spice),0.02)

UNIT_TESTS += controller-tests controller-readout-tests testmux-recipe-tests
