CODE ?= 16
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT := build/layout/steer_core.gds

export PDK_ROOT PYTHON_EXE
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: sim test pytest signoff pending sweeps crossings spread schematic-run datasheet-benches startup-step cases clean layout rules matching layout-plot model model-temperature model-yield

sim:
	@case "$(CODE)" in \
	  [0-9]|[12][0-9]|3[01]) ;; \
	  *) echo "CODE must be a whole number from 0 to 31, got '$(CODE)'" >&2; exit 2;; \
	esac
	signoff sim signoff/binary_steer.toml wake --corner $(CORNER) --at code=$(CODE)

model: build/binary_steer.osdi

build/binary_steer.osdi: models/binary_steer.va
	@mkdir -p build
	openvaf $< -o $@

layout:
	$(PYTHON_EXE) layout/steer_core.py $(LAYOUT)

rules: layout
	$(PYTHON_EXE) tools/rules.py $(LAYOUT)

# the matching bench's command: centroid offsets and series via cuts of the
# freshly built core
matching: layout
	$(PYTHON_EXE) tools/matching.py $(LAYOUT)

# writes doc/plots/steer_core.png from the built layout
layout-plot: layout
	$(PYTHON_EXE) tools/layout_plot.py $(LAYOUT) doc/plots/steer_core.png

test: pytest
	@status=0; \
	$(MAKE) --no-print-directory rules || status=1; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	  $(PYTHON) tools/bench_times.py $$(basename $$config .toml) || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  printf '%s: ' "$$name"; \
	  $(PYTHON) -c 'import json,sys; print(json.load(open(sys.argv[1]))["verdict"])' build/signoff/$$name/report.json || status=1; \
	done; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "pending (signoff/pending):"
	@sed 's/^/  /' signoff/pending

# outside CI: wake at codes 0 and 31 beside 16, loop at codes 21 and 28
sweeps:
	$(PYTHON) tools/sweeps.py

# outside CI: each block's shortest bench at the supply, temperature and
# process crossings
crossings:
	$(PYTHON) tools/crossings.py

# outside CI: the datasheet's noise and supply figures, which no row names
datasheet-benches:
	$(PYTHON) tools/datasheet_benches.py

# outside CI: every row with steer_core on its schematic
schematic-run:
	$(PYTHON) tools/schematic_run.py

# outside CI: IOUT[0] spread under mismatch at every code of the spread bench
spread:
	$(PYTHON) tools/spread.py

# outside CI: the model fitted at each corner, every code from 0 to 100 C
model-temperature:
	$(PYTHON) tools/model_temperature.py

# outside CI: 500 mismatch samples of the model against the binding rows
model-yield:
	$(PYTHON) tools/model_yield.py $(CORNER)

# outside CI: the 1 ms start-up ramp at a 10 ns step against its 0.2 us step
startup-step:
	$(PYTHON) tools/startup_step.py $(CORNER)

cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON_EXE) tests/cases/rules/make_rules_cases.py
	$(PYTHON_EXE) tests/cases/matching/make_matching_cases.py

clean:
	rm -rf build spec
