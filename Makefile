CODE ?= 16
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT := build/layout/steer_core.gds
VENV := build/venv
PACKAGES := $(VENV)/installed

# the distribution's python3 refuses pip (PEP 668), so the packages go into a
# virtual environment that leads PATH for every recipe
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

verdict = $(PYTHON) -c 'import json, sys; print(json.load(open(sys.argv[1]))[\"verdict\"])' build/signoff/$(1)/report.json

# record targets outside CI; each writes one record in runs/ whole
RECORD := tools/record.sh
EXTRACTED := steer_core extracted, every other block on its schematic
JOBS ?= 2
CORNERS ?= tt,slow,fast
CROSSING_BENCHES ?= pd startup gain loop compliance wake ptat
CROSSING_CORNERS ?= slow_hot,fast_hot_low,fast_cold,passives_wcs,passives_bcs
SCHEMATIC_BENCHES ?= wake gain branch compliance loop startup pd iq settle spread model dip
# --samples 0 leaves the mismatch rows out of a shorter schematic run
SCHEMATIC_FLAGS ?=
SAMPLES ?= 100
STARTUP_STEPS ?= 0.2u,10n
SWEEP_WAKE_CODES ?= 0,16,18,31
SWEEP_LOOP_CODES ?= 21,28
WAKE_CODES ?= 4,7,8,12,24

export PDK_ROOT PYTHON_EXE
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: bench-times sim test pytest signoff pending sweeps wake-codes crossings spread schematic-run datasheet-benches code-step startup-step cases clean layout rules matching layout-plot model model-temperature model-yield venv ci-values datasheet

sim: $(PACKAGES) $(LAYOUT)
	@case "$(CODE)" in \
	  [0-9]|[12][0-9]|3[01]) ;; \
	  *) echo "CODE must be a whole number from 0 to 31, got '$(CODE)'" >&2; exit 2;; \
	esac
	signoff sim signoff/binary_steer.toml wake --corner $(CORNER) --at code=$(CODE)

venv: $(PACKAGES)

$(PACKAGES): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

model: build/binary_steer.osdi

build/binary_steer.osdi: models/binary_steer.va
	@mkdir -p build
	openvaf $< -o $@

layout:
	$(PYTHON_EXE) layout/steer_core.py $(LAYOUT)

# simulating targets need the drawn core; make layout always redraws it
$(LAYOUT): $(wildcard layout/*.py)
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

test: pytest $(LAYOUT) build/binary_steer.osdi
	@status=0; \
	$(PYTHON_EXE) tools/rules.py $(LAYOUT) || status=1; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	  $(PYTHON) tools/bench_times.py $$(basename $$config .toml) || status=1; \
	done; \
	echo "pending (signoff/pending):"; \
	sed 's/^/  /' signoff/pending; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  printf '%s: ' "$$name"; \
	  $(PYTHON) -c 'import json,sys; print(json.load(open(sys.argv[1]))["verdict"])' build/signoff/$$name/report.json || status=1; \
	done; \
	exit $$status

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# writes doc/bench_times.rst from the last signoff run and the CPU time that
# .ci/run took of make test
bench-times:
	$(PYTHON) tools/bench_times.py --rst doc/bench_times.rst --cpu build/make_test.time $(notdir $(basename $(CONFIGS)))

pending:
	@echo "pending (signoff/pending):"
	@sed 's/^/  /' signoff/pending

# outside CI: wake at codes 0, 18 and 31 beside 16, loop at codes 21 and 28
sweeps: $(PACKAGES) $(LAYOUT)
	$(RECORD) sweeps runs/sweeps.txt "$(EXTRACTED)" \
	  "signoff sim signoff/binary_steer.toml wake --corner $(CORNERS) --at code=$(SWEEP_WAKE_CODES) -j $(JOBS) --out build/records/sweeps/wake" \
	  "signoff sim signoff/binary_steer.toml loop --corner $(CORNERS) --at code=$(SWEEP_LOOP_CODES) -j $(JOBS) --out build/records/sweeps/loop"

# outside CI: the wake bench at the codes between the rows' codes, which the
# pin model and the model's wake-up fit read
wake-codes: $(PACKAGES) $(LAYOUT)
	$(RECORD) wake-codes runs/wake_codes.txt "$(EXTRACTED)" \
	  "signoff sim signoff/binary_steer.toml wake --corner $(CORNERS) --at code=$(WAKE_CODES) -j $(JOBS) --out build/records/wake-codes"

# outside CI: each block's shortest bench at the supply, temperature and
# process crossings of benches/crossings.toml. pd exercises steer_ctrl,
# startup steer_ptat, gain the ladder, tree and IREF copy, loop the core, OTA
# and bias, compliance the output sinks and wake the READY detector. ptat is
# the block bench of the PTAT cell, ladder and tree.
crossings: $(PACKAGES) $(LAYOUT)
	$(RECORD) crossings runs/crossings.txt "$(EXTRACTED), no mismatch" \
	  "signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/records/crossings"

# outside CI: the datasheet's noise and supply figures, which no row names
datasheet-benches: $(PACKAGES) $(LAYOUT)
	$(RECORD) datasheet-benches runs/noise_supply.txt "$(EXTRACTED)" \
	  "signoff sim signoff/binary_steer.toml noise --corner tt -j $(JOBS) --out build/records/datasheet-benches/noise" \
	  "signoff sim signoff/binary_steer.toml supply --corner $(CORNERS) -j $(JOBS) --out build/records/datasheet-benches/supply"

# outside CI: a CODE step from 31 to 0 and from 0 to 31 while awake
code-step: $(PACKAGES) $(LAYOUT)
	$(RECORD) code-step runs/code_step.txt "$(EXTRACTED)" \
	  "signoff sim signoff/binary_steer.toml code_step --corner $(CORNERS) -j $(JOBS) --out build/records/code-step"

# outside CI: every row's bench with steer_core on its schematic; the pin
# model and the matching measurement do not depend on the view and are left out
schematic-run: $(PACKAGES) $(LAYOUT)
	$(RECORD) --copy build/records/schematic-run/spec/values.csv runs/schematic_values.csv \
	  schematic-run runs/schematic.txt "every block on its schematic" \
	  "signoff sim signoff/binary_steer.toml $(SCHEMATIC_BENCHES) --schematic $(SCHEMATIC_FLAGS) -j $(JOBS) --out build/records/schematic-run"

# outside CI: IOUT[0] spread under mismatch at every code of the spread bench.
# signoff gives sigma over mean only for the codes with a row, so
# steer.spread_sigma prints it for every code.
spread: $(PACKAGES) $(LAYOUT)
	$(RECORD) spread runs/spread.txt "$(EXTRACTED), fixed-seed mismatch samples at tt" \
	  "signoff sim signoff/binary_steer.toml spread --samples $(SAMPLES) -j $(JOBS) --out build/records/spread" \
	  "$(PYTHON) -m steer.spread_sigma build/records/spread/spec/spread --samples $(SAMPLES)"

# outside CI: the model fitted at each corner, every code from 0 to 100 C
model-temperature: $(PACKAGES) $(LAYOUT) build/binary_steer.osdi
	$(RECORD) model-temperature runs/model_temperature.txt "$(EXTRACTED), model fitted at each corner" \
	  "$(PYTHON) tools/model_temperature.py"

# outside CI: 500 mismatch samples of the model against the binding rows
model-yield: $(PACKAGES) $(LAYOUT) build/binary_steer.osdi
	$(RECORD) model-yield runs/model_yield_$(CORNER).txt "$(EXTRACTED), model fitted at $(CORNER)" \
	  "$(PYTHON) tools/model_yield.py $(CORNER)"

# outside CI: the 1 ms start-up ramp at a 10 ns step against its 0.2 us step
startup-step: $(PACKAGES) $(LAYOUT)
	$(RECORD) startup-step runs/startup_step.txt "$(EXTRACTED)" \
	  "signoff sim signoff/binary_steer.toml startup --corner $(CORNER) --at long_step=$(STARTUP_STEPS) -j $(JOBS) --out build/records/startup-step"

# after make test in the same clone: the values of its last signoff run
ci-values:
	$(RECORD) --copy build/signoff/binary_steer/spec/values.csv runs/extracted_values.csv \
	  ci-values build/records/ci-values.txt "$(EXTRACTED), the last signoff run" "$(call verdict,binary_steer)"
	$(RECORD) --copy build/signoff/steer_core/spec/values.csv runs/steer_core_values.csv \
	  ci-values build/records/ci-values-core.txt "steer_core extracted, the last signoff run" "$(call verdict,steer_core)"

datasheet: $(PACKAGES)
	$(PYTHON) tools/datasheet_table.py

cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON_EXE) tests/cases/rules/make_rules_cases.py
	$(PYTHON_EXE) tests/cases/matching/make_matching_cases.py

clean:
	rm -rf build spec
