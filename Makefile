# litecell-baseband

PYTHON ?= python3
VENV := .venv
BIN := $(CURDIR)/$(VENV)/bin
SIGNOFF_ENV := PATH=$(BIN):$$PATH
CONFIG := signoff/baseband.toml

.PHONY: all venv netlists func test signoff check pending clean mismatch mismatch-doc crossings crossings-doc

all: netlists

# python environment for the scripts, tests and testbench post scripts
venv: $(VENV)/installed
$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

include rtl/rules.mk

netlists: build/cells/bb_testdec.spice

# the main job: the whole channel amplifying a 100 kHz tone at typical
func: venv netlists
	$(SIGNOFF_ENV) signoff sim $(CONFIG) func --corner tt

test: venv netlists
	$(BIN)/python -m pytest -q tests

signoff: venv netlists
	$(SIGNOFF_ENV) signoff run $(CONFIG)

check: test signoff

# long records outside CI: their pages in doc/ keep failures too
mismatch: venv netlists
	$(SIGNOFF_ENV) $(BIN)/python -m sweeps.run mismatch
	$(BIN)/python -m sweeps.mismatch build/mismatch doc/mismatch.rst

mismatch-doc: venv
	$(BIN)/python -m sweeps.mismatch build/mismatch doc/mismatch.rst

crossings: venv netlists
	$(SIGNOFF_ENV) $(BIN)/python -m sweeps.run crossings
	$(BIN)/python -m sweeps.crossings build/crossings doc/crossings.rst

crossings-doc: venv
	$(BIN)/python -m sweeps.crossings build/crossings doc/crossings.rst

pending:
	@cat signoff/pending

clean:
	rm -rf build
