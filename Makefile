# autodbl: 60 GHz LO source on IHP SG13G2

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := bias osc buf amp dbl
JOBS ?= $(shell nproc)

.PHONY: chain check test layout signoff budget crossed routes thermal codes phase_noise plots clean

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

# the chain at ss_hot and ff_cold on codes 0 and 3 with every route 0.7 and 1.3 times
# as long, outside CI
ROUTE_RUNS := $(foreach corner,ss_hot ff_cold,$(foreach code,0 3,$(foreach scale,0.7 1.3,$(corner)-$(code)-$(scale))))
routes: layout
	mkdir -p build/routes
	for run in $(ROUTE_RUNS); do \
		set -- $$(echo $$run | tr - ' '); \
		echo "AUTODBL_ROUTE_SCALE=$$3 AUTODBL_CODE=$$2 signoff sim signoff/autodbl.toml chain --corner $$1 --samples 0 -j 1 --out build/routes/$$run > build/routes/$$run.log 2>&1"; \
	done | xargs -P $(JOBS) -I{} sh -c '{}'; \
	for run in $(ROUTE_RUNS); do echo "$$run: $$(grep -h '^chain ' build/routes/$$run.log)"; done

# the chain's cold start run to 50 ns beside its thermally preset steady run, at tt
# and ff_cold, outside CI: cold_p_out_dbm against p_out_dbm
thermal: layout
	mkdir -p build/thermal
	for corner in tt ff_cold; do \
		echo "AUTODBL_COLD_STOP=50e-9 signoff sim corners/thermal.toml chain --corner $$corner --samples 0 -j 1 --out build/thermal/$$corner > build/thermal/$$corner.log 2>&1"; \
	done | xargs -P $(JOBS) -I{} sh -c '{}'; \
	for corner in tt ff_cold; do grep -h '^chain ' build/thermal/$$corner.log | tr ',' '\n' | grep -E 'p_out_dbm|cold_p_out_dbm|cold_stop_ns' | tr '\n' ' '; echo " ($$corner)"; done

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

# the datasheet's plots, from the outputs of make check and make layout
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build tests/cases/*.txt tests/cases/*.dat
