# Front-end layout: one Magic batch script from the kit's device generators, and a picture of it

MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT ?= klayout

build/layout/pintherm_frontend.gds: layout/pintherm_frontend.tcl
	mkdir -p $(@D)
	LAYOUT_GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/pintherm_frontend.log 2>&1 </dev/null
	@grep -q '^wrote $@' build/layout/pintherm_frontend.log || { tail -20 build/layout/pintherm_frontend.log; exit 1; }

# The picture in doc/img is committed; remake it after a change of the layout
doc/img/pintherm_frontend_layout.png: build/layout/pintherm_frontend.gds layout/plot_layout.py
	mkdir -p $(@D)
	$(KLAYOUT) -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

.PHONY: layout layout-png signoff-frontend
layout: build/layout/pintherm_frontend.gds

# DRC, LVS, extraction, the ripple row on the extraction and the layout fault of the drawn front end
signoff-frontend: layout
	signoff run signoff/pintherm_frontend.toml

layout-png: doc/img/pintherm_frontend_layout.png
