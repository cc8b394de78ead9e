# CIDRA: `make` builds every cell and view and signs them off; `make test` runs the tests.
# Needs PDK_ROOT (with ihp-sg13g2) and PYTHON_EXE (the kit tools' Python) as on the chip machines.
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
export PYTHONPATH := $(CURDIR)

.PHONY: all test venv clean
all: $(VENV)/.done
	$(PY) -m cidra.flow.signoff
	$(PY) -m cidra.checks.pin_access --lef lib/cidra.lef --kit --report reports/pin_access.md | tail -4
	$(PY) -m cidra.checks.xor | tee reports/xor.md

test: $(VENV)/.done
	$(PY) -m pytest -q -n $(shell nproc) --dist loadfile tests

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

clean:
	rm -rf build
