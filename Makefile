# CIDRA: `make` builds every cell and view and signs them off; `make test` runs the tests.
# Needs PDK_ROOT (with ihp-sg13g2), PYTHON_EXE (the kit tools' Python), FLOW_HOME (ORFS's
# flow/) and the tools on PATH: `python3 cidra/prereq.py` checks them first and names
# what is missing.  Every recipe runs under pipefail, so a failing check fails make even
# when its output is piped.
SHELL       := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)

.PHONY: all test venv clean lib bench size report mc block prereq release
all: prereq $(VENV)/.done
	$(PY) -m cidra.flow.charlib --from-results
	$(PY) -m cidra.flow.signoff
	$(PY) -m cidra.views.datasheet
	$(PY) -m cidra.checks.pin_access --lef lib/cidra.lef --kit --report reports/pin_access.md | tail -4
	$(PY) -m cidra.checks.xor | tee reports/xor.md

test: prereq $(VENV)/.done
	$(PY) -m pytest -q -n $(shell nproc) --dist loadfile tests

prereq:
	$(PYTHON) cidra/prereq.py

# A release: refused while reports/not_met.md lists a figure not yet met; then `make`,
# and the views, reports and GDS packed into build/release/cidra-<commit>.tar.gz.
release: $(VENV)/.done
	$(PY) -m cidra.checks.not_met --release
	$(MAKE) all
	mkdir -p build/release
	tar -czf build/release/cidra-$$(git describe --always --dirty).tar.gz lib reports README.md build/gds/cidra.gds

# The sizing loop on every mux from lib/sizing_seed.json: rewrites lib/sizing.json and
# reports/sizing/*.tsv (a few minutes on 8 cores); run `make lib` after it.
size: $(VENV)/.done
	$(PY) -m cidra.sizing

# The acceptance study (power against Pout(1), toggle counts): reports/acceptance.md
# and its plots (a few minutes on 8 cores); needs the equal-UNG sizes of `make size`.
report: $(VENV)/.done
	$(PY) -m cidra.study.acceptance

# Monte Carlo of cidra_sspd_mux16_x1 and cidra_dmux16 (extracted, typ) on the kit's mismatch,
# global and combined statistical sections: reports/mc.md and reports/mc.png (500 samples
# each; about 220 CPU-minutes: 30 min on 8 idle cores). MC_ARGS e.g. "--samples 50 --seed 7".
mc: $(VENV)/.done
	$(PY) -m cidra.study.mc $(MC_ARGS)

# The 16x8 read-port block through ORFS, with CIDRA muxes (its DRC and LVS) and with
# kit mux4 trees, and the side-by-side report reports/block.md (block/README.md).
ORFS = $(MAKE) -f $(FLOW_HOME)/Makefile NUM_CORES=$(shell nproc)
block: prereq $(VENV)/.done
	$(PY) -m cidra.build >/dev/null
	$(PY) block/gen_netlist.py
	$(PY) block/gen_netlist.py --kit-mux
	rm -rf build/block/results build/block/logs build/block/objects build/block/reports \
	       build/block_kit/results build/block_kit/logs build/block_kit/objects build/block_kit/reports
	$(ORFS) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block
	$(PY) block/run_drc.py
	$(PY) block/run_lvs.py
	$(ORFS) DESIGN_CONFIG=$(CURDIR)/block/config_kit.mk WORK_HOME=$(CURDIR)/build/block_kit
	$(PY) block/compare.py

# Characterise every cell from its Magic extraction at both corners (43 minutes on 6
# cores, 2026-12-17: reports/characterization.md); rewrites lib/char/*.json, the
# Liberty, the Verilog and the datasheets.
lib: $(VENV)/.done
	$(PY) -m cidra.flow.charlib --report reports/characterization.md
	$(PY) -m cidra.build >/dev/null
	$(PY) -m cidra.views.datasheet

# The kit's four other corners (typ 1.50 V, slow 1.35 V, fast 1.32 / 1.65 V): Liberty
# for each (lib/), all six checked with OpenSTA (reports/corners.md); 90 minutes on 6 cores.
corners: $(VENV)/.done
	$(PY) -m cidra.flow.corners

# The same characterisation into build/bench (lib/ untouched): wall time, simulations/s.
bench: $(VENV)/.done
	$(PY) -m cidra.flow.charlib --out build/bench --report build/bench/characterization.md
	cat build/bench/characterization.md

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build
