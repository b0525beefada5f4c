# Vigrect: build, simulate and sign off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup tables emf sim layout test signoff pending clean

all: tables

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

tables:
	$(PYTHON) tools/tables.py --out build/tables --png doc/gmid.png

# slow (5 to 15 minutes on 4 cores): run after any circuit change that moves the input peak
emf:
	$(PYTHON) tools/emf.py --out build/emf --write benches/emf.spice

layout:
	$(PYTHON) layout/active_diode.py --out build/gds/active_diode.gds

# the main job: the rectifier at tt and 1.5 V peak
sim:
	$(SIGNOFF) sim signoff/vigrect.toml rect --corner tt --at vpk=1.5

test: tables
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory pending

signoff:
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "== signoff/pending: not met or not built yet"
	@cat signoff/pending

clean:
	rm -rf build
