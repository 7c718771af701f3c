# pintherm build, benches and sign-off
CONFIG := signoff/pintherm.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all rtl conversion test unit rtl-test signoff spread sim clean
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: rtl

include mk/rtl.mk
include mk/layout.mk
include mk/flow.mk
include mk/model.mk

# 128-cycle conversion of the whole sensor at one corner; prints the count
# signoff sim exits non-zero while a row that this bench feeds has no figure yet, so the summary decides:
# it fails only when the conversion itself left no count.
conversion: rtl layout
	signoff sim $(CONFIG) conversion --corner $(CORNER) || true
	@$(PYTHON) benches/measure.py summary build/signoff/pintherm.sim.conversion/spec/conversion/$(CORNER)

# one bench at one corner while designing: make sim BENCH=ota CORNER=ss_cold
sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

test: unit rtl-test signoff spread

# every configuration is run, even after one fails, and the target fails if any did
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# dVBE spread with and without rotation, from the mismatch samples that the last sign-off run left
spread:
	$(PYTHON) benches/measure.py spread build/signoff/pintherm/spec/frontend

clean:
	rm -rf build

include mk/crossings.mk
include mk/study.mk
