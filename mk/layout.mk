# Drawn blocks: Magic draws each from its script, and a block with poly resistors gets the
# layers Magic leaves out from a KLayout step (layout/res_layers.py)
.PHONY: layout pex

PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := rfcore latch bbamp testmux
RES_CELLS := rfcore bbamp
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
PYTHON_EXE ?= python3

layout: $(LAYOUT_GDS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< \
	  < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }
	$(if $(filter $*,$(RES_CELLS)),$(PYTHON_EXE) layout/res_layers.py $@)

$(RES_CELLS:%=build/layout/%.gds): layout/res_layers.py

pex: layout
	$(SIGNOFF) extract signoff/rfcore.toml rfcore
	$(SIGNOFF) extract signoff/latch.toml latch
	$(SIGNOFF) extract signoff/bbamp.toml bbamp
	$(SIGNOFF) extract signoff/testmux.toml testmux

test: layout
