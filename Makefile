# autodbl: 60 GHz LO source on IHP SG13G2

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: chain check test signoff budget clean

# whole chain at typical, schematic
chain:
	signoff sim signoff/autodbl.toml chain --corner tt --samples 0

# unit tests, then every sign-off configuration
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

budget:
	$(PYTHON) model/budget.py

clean:
	rm -rf build tests/cases/*.txt tests/cases/*.dat
