# Drawn leaves: one Magic batch script each from the kit's device generators, and a picture of each

MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT ?= klayout

LEAVES := $(patsubst layout/%.tcl,%,$(filter-out layout/paint.tcl,$(wildcard layout/pintherm_*.tcl)))
LEAF_GDS := $(LEAVES:%=build/layout/%.gds)
LEAF_PNG := $(LEAVES:%=doc/img/%_layout.png)

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	mkdir -p $(@D)
	LAYOUT_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 </dev/null
	@grep -q '^wrote $@' build/layout/$*.log || { tail -20 build/layout/$*.log; exit 1; }

# The pictures in doc/img are committed; remake them after a change of a layout
doc/img/%_layout.png: build/layout/%.gds layout/plot_layout.py
	mkdir -p $(@D)
	$(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

.PHONY: layout layout-png signoff-frontend
layout: $(LEAF_GDS)

# DRC, LVS, extraction, the ripple row on the extraction and the layout fault of the drawn front end
signoff-frontend: layout
	signoff run signoff/pintherm_frontend.toml

layout-png: $(LEAF_PNG)
