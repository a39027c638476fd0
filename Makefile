# tsense: build, simulate and sign off

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SWEEP := build/signoff/tsense.sim.tempsweep/spec/tempsweep/tt/tempsweep.dat
# every cell with a layout script of its own
DRAWN := $(sort $(filter-out common,$(basename $(notdir $(wildcard layout/*.tcl)))))
# drawn cells with rppd units, which need EXTBlock
RESISTOR_CELLS := ptat_core out_stage
GDS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BENCHES := tempsweep mirror_rin mirror_copy loop supply settle idd startup psrr noise enable leakage idd_off \
  monitor mode_change
DATASHEET_JOBS ?= 3
DATASHEET_TEMPS := -20,27,85
MODEL_FOLDER ?= build/signoff/tsense/spec/model
MISMATCH_SAMPLES := 300
MISMATCH_OUT := build/signoff/tsense.mismatch
MISMATCH_RUN ?= make mismatch at commit $(shell git rev-parse --short HEAD 2>/dev/null)$(shell git diff --quiet HEAD \
  -- cells benches signoff layout 2>/dev/null || echo ' with uncommitted changes') on $(shell date +%F)
MODEL_RUN := tt slow fast
MONITOR_OUT := build/signoff/monitor.characterisation
MONITOR_SWEEPS := $(MONITOR_OUT)/spec/monitor
MONITOR_RUN ?= make monitor-coefficients at commit $(shell git rev-parse --short HEAD 2>/dev/null)$(shell git diff --quiet \
  HEAD -- cells benches signoff layout 2>/dev/null || echo ' with uncommitted changes') on $(shell date +%F)
CONTACT_RUN ?= make contact at commit $(shell git rev-parse --short HEAD 2>/dev/null)$(shell git diff --quiet HEAD \
  -- cells benches signoff 2>/dev/null || echo ' with uncommitted changes') on $(shell date +%F)
RUN_NAME ?= the sign-off run of commit $(shell git rev-parse --short HEAD 2>/dev/null) on $(shell date +%F)
# e.g. PLOT_OPTIONS="--fallback build/signoff/tsense.sim.settle/spec" while no full run holds the data,
# and TABLE_OPTIONS="--fallback ..." in the same way for the tables
PLOT_OPTIONS ?=
TABLE_OPTIONS ?=

.PHONY: all sweep layout rules pictures test pytest signoff crossings model-sweep datasheet mismatch monitor-coefficients \
  contact clean

all: sweep

$(PYTHON): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# typical temperature sweep, with its table
sweep: $(PYTHON) $(GDS)
	signoff sim signoff/tsense.toml tempsweep --corner tt --samples 0
	@echo
	@column -t $(SWEEP)

# drawn cells, one Magic script each; EXTBlock goes over the rppd units of the cells that have them
layout: $(GDS)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py cells/%.spice $(PYTHON)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@ || { tail -20 build/layout/$*.log; echo "layout: magic wrote no $@"; exit 1; }
	$(if $(filter $*,$(RESISTOR_CELLS)),$(PYTHON) layout/extblock.py $@)

# the macro places the leaf cells' GDS, EXTBlock included
build/layout/tsense.gds: $(filter-out build/layout/tsense.gds,$(GDS))

# the project's own LU.b and wide-metal spacing measurement
rules: $(GDS) $(PYTHON)
	@status=0; for gds in $(GDS); do \
	  echo "== rules $$gds"; $(PYTHON) -m tsense.rules $$gds || status=1; \
	done; exit $$status

pictures: $(GDS) $(PYTHON)
	$(PYTHON) layout/picture.py $(GDS)

test: pytest rules signoff datasheet

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# every configuration, whole; one failed run still lets the others print
signoff: $(PYTHON) $(GDS)
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	if [ -f signoff/pending ]; then echo "== signoff/pending"; cat signoff/pending; fi; \
	exit $$status

# every bench at the crossings of the specification's ranges, outside CI
crossings: $(PYTHON) $(GDS)
	@status=0; for bench in $(BENCHES); do \
	  signoff sim crossings/tsense.toml $$bench --samples 0 > build/crossings.$$bench.log 2>&1 || status=1; \
	  grep -E '^(row|Error)' build/crossings.$$bench.log; \
	done; \
	sh crossings/table.sh $(BENCHES) > doc/crossings.md; exit $$status

# the model alone from -40 to 125 degC in 0.5 degC steps, with each corner's parameters from the last full run
model-sweep: $(PYTHON)
	mkdir -p build/model
	@$(PYTHON) -m tsense.model sweep --out build/model $(MODEL_RUN:%=$(MODEL_FOLDER)/%) \
	  > build/model/sweep.log; status=$$?; cat build/model/sweep.log; exit $$status

# the datasheet's own decks, then its plots and tables from the last full sign-off run and the
# model's sweeps; e.g. DATASHEET_JOBS=2
datasheet: $(PYTHON) $(GDS) model-sweep
	@sheet() { log=build/datasheet.$$1.log; shift; \
	  signoff sim datasheet/tsense.toml "$$@" -j $(DATASHEET_JOBS) > $$log 2>&1 || { tail -20 $$log; exit 1; }; \
	  grep -E '^(supply_step|currents|supply|levels_off|input_levels|row) ' $$log || true; }; \
	sheet supply_step supply_step --corner tt && \
	sheet levels_off levels_off --corner tt && \
	sheet input_levels input_levels --corner tt,slow,fast && \
	sheet currents currents --corner tt,fast && \
	sheet currents_schematic currents --corner tt,fast --schematic --at schematic=1 \
	  --out build/signoff/datasheet.sim.currents.schematic && \
	sheet supply supply --corner tt,slow,fast --at temp=$(DATASHEET_TEMPS) && \
	sheet noise_devices noise_devices --corner tt,slow,fast --schematic --out build/signoff/datasheet.sim.noise_devices
	$(PYTHON) doc/plots/make_plots.py $(PLOT_OPTIONS)
	$(PYTHON) -m tsense.characteristics tables --run "$(RUN_NAME)" $(TABLE_OPTIONS)

# the fitted error over 300 mismatch runs at each of the slow and fast corners, outside CI; its record is
# committed and written even when a run fails or misses the limit
mismatch: $(PYTHON) $(GDS)
	@signoff sim signoff/tsense.toml tempsweep --corner slow,fast --samples $(MISMATCH_SAMPLES) -j $(DATASHEET_JOBS) \
	  --out $(MISMATCH_OUT) > build/mismatch.log 2>&1; status=$$?; \
	grep -E '^(row|tempsweep) ' build/mismatch.log | cut -c1-300; \
	$(PYTHON) -m tsense.characteristics mismatch $(MISMATCH_OUT)/spec --samples $(MISMATCH_SAMPLES) \
	  --corners slow,fast --run "$(MISMATCH_RUN)" \
	  --record doc/records/mismatch.md || status=1; \
	exit $$status

# the fast corner's spread with one block's mismatch at a time, and the core's device groups, outside CI;
# its record is committed. e.g. BLOCKS_OPTIONS="--out build/signoff/NAME.blocks" for a run folder of one's own
.PHONY: mismatch-blocks
mismatch-blocks: BLOCKS_RUN ?= make mismatch-blocks at commit $(shell git rev-parse --short HEAD 2>/dev/null)$(shell \
  git diff --quiet HEAD -- cells benches signoff layout tsense 2>/dev/null || echo ' with uncommitted changes') on \
  $(shell date +%F)
mismatch-blocks: BLOCKS_OPTIONS ?=
mismatch-blocks: $(PYTHON) $(GDS)
	$(PYTHON) -m tsense.attribution run --samples 100 --jobs $(DATASHEET_JOBS) --run "$(BLOCKS_RUN)" $(BLOCKS_OPTIONS)

# The monitor's corner curves at 1.2 V, fitted into tsense/monitor_coefficients.py. The exit status of
# signoff sim is ignored, because the bench's post step reads the module being written and the slow and
# fast rows are judged at every corner of the run. The fit checks the sweeps itself.
monitor-coefficients: $(PYTHON) $(GDS)
	@rm -rf $(MONITOR_OUT); \
	signoff sim signoff/tsense.toml monitor --corner tt,slow,fast --at vdd=1.2 --samples 0 -j $(DATASHEET_JOBS) \
	  --out $(MONITOR_OUT) > build/monitor.characterisation.log 2>&1; \
	grep -E '^monitor ' build/monitor.characterisation.log | cut -c1-300 || { tail -20 build/monitor.characterisation.log; exit 1; }
	$(PYTHON) -m tsense.monitor coefficients --ss $(MONITOR_SWEEPS)/slow_vdd_1.2/monitor_sweep.dat \
	  --tt $(MONITOR_SWEEPS)/tt_vdd_1.2/monitor_sweep.dat --ff $(MONITOR_SWEEPS)/fast_vdd_1.2/monitor_sweep.dat \
	  --run "$(MONITOR_RUN)" --out tsense/monitor_coefficients.py

# the fitted error with the rppd contact resistance at 70 and 130 %, outside CI; its record is committed
contact: $(PYTHON)
	$(PYTHON) -m tsense.contact --run "$(CONTACT_RUN)" --jobs $(DATASHEET_JOBS)

clean:
	rm -rf build
