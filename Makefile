# autodbl: 60 GHz LO source on IHP SG13G2

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := bias osc buf amp dbl
JOBS ?= $(shell nproc)

.PHONY: chain check test layout signoff budget crossed trap codes phase_noise plots clean

# whole chain at typical, on the drawn blocks
chain: layout
	signoff sim signoff/autodbl.toml chain --corner tt --samples 0

# unit tests, then every sign-off configuration
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py circuits/%.spice
	$(KLAYOUT_PYTHON) layout/$*.py

signoff: layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

budget:
	$(PYTHON) model/budget.py

# each block's own bench at the crossed corners, outside CI
crossed: layout
	signoff sim corners/crossed.toml bias_block osc_block buf_block amp_block dbl_block --out build/crossed -j $(JOBS)

# p_out at tt with the trap's route at 0.7 and 1.4 times its length, outside CI
trap: layout
	for scale in 0.7 1.4; do \
		AUTODBL_TRAP_SCALE=$$scale signoff sim signoff/autodbl.toml chain --corner tt --samples 0 \
			--out build/trap/$$scale || exit 1; \
	done

# every trim code at every corner, the chain bench with the code forced, outside CI
CORNERS := tt ss_cold ss_hot ff_cold
codes: layout
	for corner in $(CORNERS); do for code in 0 1 2 3; do \
		echo "AUTODBL_CODE=$$code signoff sim signoff/autodbl.toml chain --corner $$corner --samples 0 -j 1 --out build/codes/$$corner-$$code > build/codes/$$corner-$$code.log 2>&1"; \
	done; done | (mkdir -p build/codes && xargs -P $(JOBS) -I{} sh -c '{}'); \
	grep -h "^chain " build/codes/*.log

# the output's phase noise from 100 kHz to 100 MHz, from the model bench at every corner, outside CI
phase_noise: layout
	signoff sim signoff/autodbl.toml model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --out build/pn -j $(JOBS)
	$(PYTHON) model/phase_noise.py $(CORNERS:%=build/pn/spec/model/%)

# the datasheet's plots, from the outputs of make check, make codes, make phase_noise and make layout
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build tests/cases/*.txt tests/cases/*.dat
