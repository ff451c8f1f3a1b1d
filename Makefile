# MOSWUR build and verification

SIGNOFF ?= signoff
CONFIG  := signoff/moswur.toml
PIN     ?= -45
CORNER  ?= tt

.PHONY: all test signoff sim corners mc clean

all: cosim

UNIT_TESTS :=

include mk/*.mk

.PHONY: unit
unit: $(UNIT_TESTS)

# The decided bits are printed even when signoff finds a row missed, and the target then
# fails with its status. The old runs are removed first, so that none is decided again.
# The supply is the corner's own and the clk rises on mid-bit, because signoff would otherwise
# also run the hot low-supply row's 1.08 V and the early-clk rows' clk, each a burst of its own.
SIM_VDD_tt := 1.2
SIM_VDD_ss_cold := 1.08
SIM_VDD_ff_hot := 1.32
sim: cosim layout
	@rm -rf build/sim; status=0; \
	$(SIGNOFF) sim $(CONFIG) burst --corner $(CORNER) --at pin_dbm=$(PIN) --at ripple_vpp=0 \
	  --at vdd=$(SIM_VDD_$(CORNER)) --at clk_lead=0 --out build/sim || status=$$?; \
	runs=0; for run in build/sim/spec/burst/*/; do \
	  test -d "$$run" || continue; runs=$$((runs + 1)); \
	  echo "$$run"; python3 scripts/burst_decide.py $$run || status=1; \
	done; \
	test $$runs -gt 0 || { echo "no burst run in build/sim"; status=1; }; \
	exit $$status

corners: cosim
	for bench in gain gain_temp supply_rejection burst; do \
	  for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

mc:
	$(SIGNOFF) sim $(CONFIG) latch_offset --corner tt --samples 40
	$(SIGNOFF) sim $(CONFIG) supply_rejection --corner tt --samples 30

test: cosim unit
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
