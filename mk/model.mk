# Real-number model: parameters from the model bench, the sweep and the tester commands

MODEL_SOURCES := model/moswur_model.sv rtl/test_controller.sv model/tb_model.sv
MODEL_BINARY := build/model/verilator/tb_model
MODEL_DEPENDS := $(wildcard spice/*.spice) bench/match.spice scripts/model_bench.py scripts/model_fit.py \
  $(MODEL_SOURCES) signoff/moswur.toml
SWEEP_CORNERS := tt ss_cold ff_hot
SWEEP_BURSTS ?= 1000
MODE ?= count

.PHONY: sweep tester model-params

# Verilator runs the sweep about fifty times faster than Icarus.
$(MODEL_BINARY): $(MODEL_SOURCES)
	rm -rf build/model/verilator; mkdir -p build/model
	verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module tb_model \
	  -Mdir build/model/verilator -o tb_model $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
	  || { tail -20 build/model/verilator.log; exit 1; }

# The model bench at one corner, for its parameter file
build/model/params/%.txt: $(MODEL_DEPENDS) | layout
	@mkdir -p build/model/params
	$(SIGNOFF) sim $(CONFIG) model --corner $* --out build/model/bench_$* || true
	cp build/model/bench_$*/spec/model/$*/model_params.txt $@

model-params: $(foreach corner,$(SWEEP_CORNERS),build/model/params/$(corner).txt)

# One fixed seed a corner
SWEEP_SEED_tt := 1
SWEEP_SEED_ss_cold := 2
SWEEP_SEED_ff_hot := 3
sweep_command = $(MODEL_BINARY) +params=build/model/params/$(1).txt +mode=sweep +from=-60 +to=-40 +step=1 +bursts=$(SWEEP_BURSTS) +noise +seed=$(SWEEP_SEED_$(1))

# Records go to runs/, failed runs too, and the target fails with any of them.
sweep: $(MODEL_BINARY) model-params
	@mkdir -p runs build/model
	@$(foreach corner,$(SWEEP_CORNERS),( $(call sweep_command,$(corner)) > build/model/sweep_$(corner).log 2>&1; \
	  echo $$? > build/model/sweep_$(corner).status ) & ) wait
	@failed=0; $(foreach corner,$(SWEEP_CORNERS),python3 scripts/sweep_record.py build/model/sweep_$(corner).log \
	  runs/sweep_$(corner).md --corner $(corner) --command "$(call sweep_command,$(corner))" \
	  --status $$(cat build/model/sweep_$(corner).status) --params build/model/params/$(corner).txt || failed=1;) \
	exit $$failed

tester: $(MODEL_BINARY) build/model/params/tt.txt
	$(MODEL_BINARY) +params=build/model/params/tt.txt +mode=tester +tester=$(MODE) +pin=$(PIN) +noise +seed=1
