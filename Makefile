# HOKSA: tables, tests, the main run and the sign-off

PYTHON ?= python3
CONFIG := signoff/hoksa.toml
# every configuration in signoff/: the whole circuit and each drawn block
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

.PHONY: all tables layout test model-slips sim signoff check crossings modes logic flow seq-netlist linearity plots datasheet clean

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

# outside CI: each slip of the model's review applied to a scratch copy, and the model tests that catch it
model-slips:
	$(PYTHON) tests/model_slips.py

# the main job: the whole circuit at tt over the input staircase, printing the held samples
sim: layout
	signoff sim $(CONFIG) transfer --corner tt

# the whole sign-off of every configuration, every bench at every corner, faults included
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# what CI runs: build from source, test, sign off, print what is still open.
# Every configuration gets its share of the cores that this process may use (nproc reads its
# affinity), none at a lower priority: the drawn blocks' configurations side by side with -j
# shares that add up to the cores (one after another, each with all of them, if there are more
# configurations than cores), then the whole circuit's with all of them; then each bench's
# summed run time from the run folders (.ci/bench_time.py)
CORES ?= $(shell nproc)
check: tables layout test
	@status=0; mkdir -p build; cores=$(CORES); set -- $(BLOCK_CONFIGS); n=$$#; \
	if [ $$n -gt 0 ] && [ $$n -le $$cores ]; then \
	  share=$$(( cores / n )); extra=$$(( cores - share * n )); pids=""; \
	  for config; do \
	    j=$$share; if [ $$extra -gt 0 ]; then j=$$(( j + 1 )); extra=$$(( extra - 1 )); fi; \
	    signoff run -j $$j $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	  done; \
	  for pid in $$pids; do wait $$pid || status=1; done; \
	else \
	  for config; do signoff run -j $$cores $$config > build/$$(basename $$config .toml).signoff.log 2>&1 || status=1; done; \
	fi; \
	for config; do cat build/$$(basename $$config .toml).signoff.log; done; \
	signoff run -j $$cores $(CONFIG) || status=1; \
	$(PYTHON) .ci/bench_time.py build/signoff || status=1; \
	echo "== signoff/pending: open items"; cat signoff/pending; exit $$status

# each block's shortest bench at the crossings of benches/crossings.toml, outside CI: doc/crossings.md
crossings: layout
	$(PYTHON) benches/crossings.py --out build/crossings --doc doc/crossings.md

# outside CI: every bench that the gain parameter applies to, at gains 2 and 4 and every corner,
# JOBS runs at once (one ngspice thread each): doc/modes.md
JOBS ?= $(shell nproc)
modes: layout
	$(PYTHON) benches/modes_table.py -j $(JOBS) --out build/modes --doc doc/modes.md

# the sequencer's random bench and reset test in Icarus, on the RTL and on cells/hoksa_seq.spice
logic:
	tb/run.sh build/logic

# the sequencer through the stock ORFS flow: routing violations, slack at slow and fast, and
# whether the netlist just built still equals cells/hoksa_seq.spice (signoff runs both as benches)
flow:
	flow/run.sh build/flow

# type the flow's last netlist and its SPEF out again as cells/hoksa_seq.spice, after a change to the RTL
seq-netlist:
	$(PYTHON) flow/seq_spice.py build/flow/orfs/results/sky130hd/hoksa_seq/base/6_final.v \
	  --spef build/flow/orfs/results/sky130hd/hoksa_seq/base/6_final.spef -o cells/hoksa_seq.spice

# outside CI: the model's transfer over the ADC's 1024 codes at each corner, from the model bench's
# records of the last sign-off run, written to doc/linearity.md
MODEL_RUNS ?= build/signoff/hoksa/spec/model
MODEL_RUN ?= the last signoff run of signoff/hoksa.toml
linearity:
	$(PYTHON) model/linearity.py --runs $(MODEL_RUNS) --run '$(MODEL_RUN)' --doc doc/linearity.md

# datasheet plots from the last sign-off run's folders (needs matplotlib); MODES=build/modes adds
# gain 2 from make modes to the held error at the gains
MODES ?=
plots:
	$(PYTHON) doc/plots.py $(if $(MODES),--modes $(MODES))

# datasheet from a finished sign-off run: RUN is the clean clone that made it (default this checkout);
# ALLOW_MISSING="model sequencer logic flow modes gain" drafts one from a run without those parts
# (gain: a run from before the GAIN pins)
RUN ?= .
COMMIT ?= $(shell git -C $(RUN) rev-parse --short HEAD)
DATE ?= $(shell date -r $(RUN)/build/signoff/hoksa/report.json +%F 2>/dev/null)
ALLOW_MISSING ?=
datasheet:
	$(PYTHON) doc/datasheet.py --run $(RUN) --commit $(COMMIT) --date "$(DATE)" --readme README.md $(if $(ALLOW_MISSING),--allow-missing $(ALLOW_MISSING))

clean:
	rm -rf build
