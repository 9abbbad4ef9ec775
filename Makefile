# HOKSA: tables, tests, the main run and the sign-off

PYTHON ?= python3
CONFIG := signoff/hoksa.toml
# every configuration in signoff/: the whole circuit and each drawn block
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables layout test sim signoff check crossings plots linearity clean

all: check

# gm/ID, gamma, delay and R_on tables from ngspice sweeps, then the sinh sizing of the OTA
tables:
	$(PYTHON) sizing/sweep.py --out build/sizing -j 2
	$(PYTHON) sizing/size_ota.py --tables build/sizing

# layouts drawn by the blocks' gdstk scripts, into build/gds
layout:
	$(PYTHON) layout/hoksa_ota.py
	$(PYTHON) layout/hoksa_bias.py

# Python tests of the measures and the sizing scripts (no ngspice)
test:
	$(PYTHON) -m pytest -q tests

# the main job: the whole circuit at tt over the input staircase, printing the held samples
sim: layout
	signoff sim $(CONFIG) transfer --corner tt

# the whole sign-off of every configuration, every bench at every corner, faults included
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# what CI runs: build from source, test, sign off, print what is still open
check: tables layout test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending: open items"; cat signoff/pending; exit $$status

# each block's shortest bench at the crossings of benches/crossings.toml, outside CI: doc/crossings.md
crossings: layout
	$(PYTHON) benches/crossings.py --out build/crossings --doc doc/crossings.md

# outside CI: the model's transfer over the ADC's 1024 codes at each corner, from the model bench's
# records of the last sign-off run, written to doc/linearity.md
MODEL_RUNS ?= build/signoff/hoksa/spec/model
MODEL_RUN ?= the last signoff run of signoff/hoksa.toml
linearity:
	$(PYTHON) model/linearity.py --runs $(MODEL_RUNS) --run '$(MODEL_RUN)' --doc doc/linearity.md

# datasheet plots from the last sign-off run's folders (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
