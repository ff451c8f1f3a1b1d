# Datasheet: doc/datasheet.md and its plots

DATASHEET_JOBS ?= 2
DATASHEET_CORNERS := tt,ss_cold,ff_hot
SIGNOFF_RESULTS := build/signoff/moswur/spec/table.md

.PHONY: datasheet

# An existing sign-off run is taken as it is. Without one, the whole run takes about 20 minutes
# on eight cores and 48 minutes at DATASHEET_JOBS=2. Its verdict and any missed row go into
# the datasheet, so its status is not checked here, and the same holds for make sim and make sweep.
datasheet: layout cosim
	@test -f $(SIGNOFF_RESULTS) || { $(SIGNOFF) run $(CONFIG) -j $(DATASHEET_JOBS) || true; }
	@python3 scripts/datasheet.py --check-burst 2>/dev/null || { $(MAKE) sim PIN=-45 || true; }
	@for record in $(foreach condition,$(SWEEP_CONDITIONS),runs/sweep_$(condition).md \
	  runs/sweep_$(condition)_offset_low.md runs/sweep_$(condition)_offset_high.md); do \
	  test -f $$record || { $(MAKE) sweep || true; break; }; done
	$(SIGNOFF) sim bench/datasheet.toml temperature frequency --corner $(DATASHEET_CORNERS) \
	  -j $(DATASHEET_JOBS) --out build/datasheet
	$(PYTHON_EXE) scripts/datasheet.py --layout
	python3 scripts/datasheet.py
