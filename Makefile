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

# Every configuration runs at once, because the main one waits most of its time on three conversions that keep
# only three cores busy; the drawn leaves' own configurations take two cores each. Each one's lines are printed
# whole once all have ended, and the target fails if any did.
signoff: rtl layout
	@mkdir -p build/logs; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cores=$$([ $$config = $(CONFIG) ] || echo "-j 2"); \
	  ( signoff run $$config $$cores > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.status ) & \
	done; wait; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/signoff-$$name.log; \
	  [ "$$(cat build/logs/signoff-$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# dVBE spread with and without rotation, from the mismatch samples that the last sign-off run left
spread:
	$(PYTHON) benches/measure.py spread build/signoff/pintherm/spec/frontend

clean:
	rm -rf build

include mk/crossings.mk
include mk/study.mk
