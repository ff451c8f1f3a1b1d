# rfcore layout: Magic draws it, KLayout adds the resistor layers Magic leaves out
.PHONY: layout pex

PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/layout/rfcore.gds
PYTHON_EXE ?= python3

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/rfcore.tcl layout/rfcore_layers.py
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/rfcore.tcl \
	  < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/rfcore_layers.py $@

pex: layout
	$(SIGNOFF) extract signoff/rfcore.toml rfcore

test: layout
