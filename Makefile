# bombo-rail

SHELL := /bin/bash
SIGNOFF ?= signoff
CONFIG := signoff/bombo_rail.toml
CORNER ?= tt

.PHONY: test checks signoff sim pending clean

# run the measurement tests, then the whole sign-off
test: checks signoff

checks:
	@echo "== measurement tests"
	python3 tests/run_checks.py

signoff: pending
	@echo "== signoff run $(CONFIG)"
	@mkdir -p build
	@$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff_run.log; status=$${PIPESTATUS[0]}; \
	tail -n 1 build/signoff_run.log | grep -qE '^SIGNOFF (PASS|OPEN)' || status=1; exit $$status

# start-up and 5 mA at one corner
sim:
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER) --samples 0

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
