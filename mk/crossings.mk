# Each block's shortest bench at the crossings of the specification's ranges, outside CI

CROSSINGS_CONFIG := crossings/pintherm_crossings.toml
CROSSINGS_OUT := build/crossings
CROSSINGS_JOBS ?= 2

# signoff judges the rows and exits non-zero when one fails. Its console cuts a long list of figures short,
# so every figure is then listed from the run logs, bench by bench and crossing by crossing.
.PHONY: crossings
crossings: layout
	@mkdir -p build
	@{ signoff run $(CROSSINGS_CONFIG) --only spec -v -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT); \
	  echo $$? > build/crossings.status; } | tee build/crossings.log
	@for bench in $(CROSSINGS_OUT)/spec/*/; do \
	  for run in $$bench*/; do \
	    echo; echo "$$(basename $$bench) at $$(basename $$run):"; \
	    cat $$run/run.log $$run/post.log $$run/command.log 2>/dev/null | grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+.0-9]' \
	      || echo "  no figure"; \
	  done; \
	done
	@echo; grep -E '^(PASS|FAIL|ERROR|SIGNOFF|  *(pass|fail|error))' build/crossings.log || true
	@exit $$(cat build/crossings.status)
