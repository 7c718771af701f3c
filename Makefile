# pintherm build, benches and sign-off
CONFIG := signoff/pintherm.toml
PYTHON ?= python3
CORNER ?= tt

.PHONY: all rtl conversion test unit rtl-test signoff sim clean

all: rtl

include mk/rtl.mk
include mk/layout.mk

# 128-cycle conversion of the whole sensor at one corner; prints the count
conversion: rtl
	signoff sim $(CONFIG) conversion --corner $(CORNER)

# one bench at one corner while designing: make sim BENCH=ota CORNER=ss_cold
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

test: unit rtl-test signoff

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
