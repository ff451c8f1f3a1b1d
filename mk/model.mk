# Real-number model: parameters from the model bench, the sweep and the tester commands

MODEL_SOURCES := model/moswur_model.sv rtl/test_controller.sv model/tb_model.sv
MODEL_BINARY := build/model/verilator/tb_model
MODEL_DEPENDS := $(wildcard spice/*.spice) bench/match.spice scripts/model_bench.py scripts/model_fit.py \
  $(MODEL_SOURCES) model/verilate.sh signoff/moswur.toml
SWEEP_CONDITIONS := tt ss_cold ff_hot hot_low
SWEEP_BURSTS ?= 1000
MODE ?= count

.PHONY: sweep tester model-params latch-offsets

# Verilator runs the sweep about fifty times faster than Icarus.
$(MODEL_BINARY): $(MODEL_SOURCES) model/verilate.sh
	model/verilate.sh build/model/verilator

# hot_low is ff_hot at the low supply, where the conversion after the LNA is lowest. signoff
# also runs a row's own conditions, so the parameters are taken from the run at the plain ones.
condition = --corner $(if $(filter hot_low,$(1)),ff_hot --at vdd=1.08,$(1))
condition_folder = $(if $(filter hot_low,$(1)),ff_hot_vdd_1.08,$(1))

# The model bench at one condition, for its parameter file
build/model/params/%.txt: $(MODEL_DEPENDS) | layout
	@mkdir -p build/model/params
	rm -rf build/model/bench_$*
	$(SIGNOFF) sim $(CONFIG) model $(call condition,$*) --out build/model/bench_$* || true
	cp build/model/bench_$*/spec/model/$(call condition_folder,$*)/model_params.txt $@

# 40 mismatch samples of the latch offset at one condition, for the 3-sigma parts
build/model/offsets/%.csv: $(wildcard spice/*.spice) bench/latch_offset.spice signoff/moswur.toml | layout
	@mkdir -p build/model/offsets
	rm -rf build/model/offset_$*
	$(SIGNOFF) sim $(CONFIG) latch_offset $(call condition,$*) --samples 40 --out build/model/offset_$* || true
	cp build/model/offset_$*/spec/values.csv $@

model-params: $(foreach condition,$(SWEEP_CONDITIONS),build/model/params/$(condition).txt)
latch-offsets: $(foreach condition,$(SWEEP_CONDITIONS),build/model/offsets/$(condition).csv)

# One fixed seed a condition
SWEEP_SEED_tt := 1
SWEEP_SEED_ss_cold := 2
SWEEP_SEED_ff_hot := 3
SWEEP_SEED_hot_low := 4

# Each condition sweeps the part with no latch offset and the parts at its two 3-sigma
# bounds. Records go to runs/, failed runs too, and the target fails with any of them.
sweep: $(MODEL_BINARY) model-params latch-offsets
	@mkdir -p runs build/model
	@$(foreach condition,$(SWEEP_CONDITIONS),( python3 scripts/model_sweep.py $(condition) \
	  --binary $(MODEL_BINARY) --params build/model/params/$(condition).txt \
	  --offsets build/model/offsets/$(condition).csv --seed $(SWEEP_SEED_$(condition)) \
	  --bursts $(SWEEP_BURSTS); echo $$? > build/model/sweep_$(condition).status ) & ) wait
	@failed=0; $(foreach condition,$(SWEEP_CONDITIONS),test "$$(cat build/model/sweep_$(condition).status)" = 0 \
	  || failed=1;) exit $$failed

tester: $(MODEL_BINARY) build/model/params/tt.txt
	$(MODEL_BINARY) +params=build/model/params/tt.txt +mode=tester +tester=$(MODE) +pin=$(PIN) +noise +seed=1
