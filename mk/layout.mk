# TIA layout: Magic draws main and dummy from the kit's device procedures into one GDS.
# The PNG view is made on request and is not part of all.

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png
all: layout
layout: build/layout/tia.gds

build/layout/tia.gds: layout/tia.tcl
	@mkdir -p $(@D)
	rm -f $@
	TIA_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/tia.log 2>&1 \
	  || { tail -20 build/layout/tia.log >&2; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS for $<" >&2; exit 1; }

layout-png: doc/img/tia_layout.png

doc/img/tia_layout.png: build/layout/tia.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@
