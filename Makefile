# tsense: build, simulate and sign off

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml signoff/wip_%,$(wildcard signoff/*.toml))
SWEEP := build/signoff/tsense.sim.tempsweep/spec/tempsweep/tt/tempsweep.dat

.PHONY: all sweep test pytest signoff crossings clean

all: sweep

$(PYTHON): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# typical temperature sweep, with its table
sweep: $(PYTHON)
	signoff sim signoff/tsense.toml tempsweep --corner tt --samples 0
	@echo
	@column -t $(SWEEP)

test: pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# every configuration, whole; one failed run still lets the others print
signoff: $(PYTHON)
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	  if [ -f signoff/pending ]; then echo "== signoff/pending"; cat signoff/pending; fi; \
	done; exit $$status

clean:
	rm -rf build
