# HOKSA: tables, tests, the main run and the sign-off

PYTHON ?= python3
CONFIG := signoff/hoksa.toml

.PHONY: all layout tables test sim signoff check plots clean

all: check

# gm/ID, gamma, delay and R_on tables from ngspice sweeps, then the sinh sizing of the OTA
tables:
	$(PYTHON) sizing/sweep.py --out build/sizing -j 2
	$(PYTHON) sizing/size_ota.py --tables build/sizing

# drawn blocks, written to build/gds
layout:
	$(PYTHON) layout/hoksa_ota.py

# Python tests of the measures and the sizing scripts (no ngspice)
test:
	$(PYTHON) -m pytest -q tests

# the main job: the whole circuit at tt over the input staircase, printing the held samples
sim:
	signoff sim $(CONFIG) transfer --corner tt

# the whole sign-off, every bench at every corner, faults included
signoff:
	signoff run $(CONFIG)

# what CI runs: build from source, test, sign off, print what is still open
check: tables test layout
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending: open items"; cat signoff/pending; exit $$status

# datasheet plots from the last sign-off run's folders (needs matplotlib)
plots:
	$(PYTHON) docs/plots.py

clean:
	rm -rf build
