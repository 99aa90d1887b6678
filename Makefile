# bombo-rail

SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG := signoff/bombo_rail.toml
# every configuration in signoff/, less the files that only others include
INCLUDED := signoff/corners.toml signoff/regulator.toml $(wildcard signoff/*.limits.toml)
CONFIGS := $(filter-out $(INCLUDED),$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: test checks signoff sim pending layout clean

# run the measurement tests, draw the core, then every sign-off configuration
test: checks layout signoff

checks:
	@echo "== measurement tests"
	python3 tests/run_checks.py

signoff: pending
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config 2>&1 | tee build/signoff_$$name.log; \
	  tail -n 1 build/signoff_$$name.log | grep -qE '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# draw the core blocks into build/gds
layout:
	$(PYTHON_EXE) layout/draw_core.py

# start-up and 5 mA at one corner
sim:
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER) --samples 0

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
