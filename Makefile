# litecell-baseband

PYTHON ?= python3
VENV := .venv
BIN := $(CURDIR)/$(VENV)/bin
SIGNOFF_ENV := PATH=$(BIN):$$PATH
CONFIG := signoff/baseband.toml
BLOCK_CONFIGS := signoff/core.toml signoff/network.toml signoff/vref.toml signoff/testbus.toml signoff/testdec.toml \
	signoff/channel.toml
JOBS ?=
BLOCK_JOBS ?= 2

.PHONY: all venv netlists layout picture func logic flow test signoff check pending clean mismatch mismatch-doc crossings crossings-doc curves breaks attempt

all: netlists

# python environment for the scripts, tests and testbench post scripts
venv: $(VENV)/installed
$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

include rtl/rules.mk

netlists: build/cells/bb_testdec.spice

# the drawn leaves and the top, with the top's LEF abstract
# Note that each is drawn again only when its script or a cell changes, so that records started side by side
# never rewrite the GDS under each other's simulations.
GDS := build/gds/bb_ota.gds
LEAF_GDS := $(GDS) build/gds/bb_network.gds build/gds/bb_vref.gds build/gds/bb_testbus.gds build/gds/bb_testdec.gds
TOP_GDS := build/gds/bb_channel.gds
layout: $(LEAF_GDS) $(TOP_GDS)
$(GDS): $(VENV)/installed layout/bb_ota.py cells/bb_stage1.spice cells/bb_stage2.spice cells/bb_ota.spice
	$(BIN)/python layout/bb_ota.py $@

$(TOP_GDS): $(VENV)/installed layout/bb_channel.py $(LEAF_GDS)
	$(BIN)/python layout/bb_channel.py $@ --lef build/lef/bb_channel.lef

# the leaf blocks drawn from the kit's PCells, which need the klayout module of $(PYTHON_EXE)
KLAYOUT_PYTHON = $(PYTHON_EXE)
define need_klayout_python
	@test -n "$(KLAYOUT_PYTHON)" || { echo "ERROR: PYTHON_EXE is not set; it must name a Python with the klayout module" >&2; exit 1; }
	@$(KLAYOUT_PYTHON) -c "import klayout.db" || { echo "ERROR: $(KLAYOUT_PYTHON) has no klayout module" >&2; exit 1; }
endef

build/gds/bb_network.gds: layout/bb_network.py layout/pcells.py cells/bb_network.spice
	$(need_klayout_python)
	$(KLAYOUT_PYTHON) layout/bb_network.py $@

build/gds/bb_vref.gds: layout/bb_vref.py layout/pcells.py cells/bb_vref.spice
	$(need_klayout_python)
	$(KLAYOUT_PYTHON) layout/bb_vref.py $@

build/gds/bb_testbus.gds: layout/bb_testbus.py layout/pcells.py cells/bb_testbus.spice
	$(need_klayout_python)
	$(KLAYOUT_PYTHON) layout/bb_testbus.py $@

# the decoder's six kit cells, placed from the netlist that the benches simulate
build/gds/bb_testdec.gds: $(VENV)/installed layout/bb_testdec.py layout/bb_ota.py build/cells/bb_testdec.spice
	$(BIN)/python layout/bb_testdec.py $@

# the layout picture in doc/, committed with its generator
picture: layout
	$(BIN)/python layout/picture.py $(GDS) doc/bb_ota_layout.png
	$(BIN)/python layout/picture.py $(TOP_GDS) doc/bb_channel_layout.png --cell bb_channel --upper

# the main job: the whole channel amplifying a 100 kHz tone at typical
func: venv netlists layout
	$(SIGNOFF_ENV) signoff sim $(CONFIG) func --corner tt

# the decoder's Icarus benches, and its stock OpenROAD flow in build/flow
logic: venv
	$(BIN)/python -m logic.bench

flow: venv
	$(BIN)/python -m logic.flow

test: venv netlists layout
	$(BIN)/python -m pytest -q tests

# The blocks' and the top's configurations run beside signoff/baseband.toml on BLOCK_JOBS more cores, so that the
# cores left idle by its longest testbenches are used, and print their verdicts when all are done.
signoff: venv netlists layout
	@mkdir -p build
	status=0; \
	( for config in $(BLOCK_CONFIGS); do $(SIGNOFF_ENV) signoff run -j $(BLOCK_JOBS) $$config || echo "make: $$config failed"; done ) \
		> build/signoff-blocks.log 2>&1 & blocks=$$!; \
	$(SIGNOFF_ENV) signoff run $(if $(JOBS),-j $(JOBS)) $(CONFIG) || status=1; \
	wait $$blocks || status=1; \
	cat build/signoff-blocks.log; \
	grep -q "^make: .* failed$$" build/signoff-blocks.log && status=1; \
	exit $$status

check: test signoff

# long records outside CI: their pages in doc/ keep failures too
mismatch: venv netlists layout
	$(SIGNOFF_ENV) $(BIN)/python -m sweeps.run mismatch $(if $(JOBS),--cores $(JOBS))
	$(BIN)/python -m sweeps.mismatch build/mismatch doc/mismatch.rst

mismatch-doc: venv
	$(BIN)/python -m sweeps.mismatch build/mismatch doc/mismatch.rst

crossings: venv netlists layout
	$(SIGNOFF_ENV) $(BIN)/python -m sweeps.run crossings $(if $(JOBS),--cores $(JOBS))
	$(BIN)/python -m sweeps.crossings build/crossings doc/crossings.rst

crossings-doc: venv
	$(BIN)/python -m sweeps.crossings build/crossings doc/crossings.rst

# datasheet curves at tt, slow and fast, committed as PNG with their generator, and the datasheet's table of
# supply power at those corners and at both ends of the supply range
curves: venv netlists layout
	for corner in tt slow fast; do $(SIGNOFF_ENV) signoff sim sweeps/curves.toml curves cm_range --corner $$corner -j 1 --out build/curves/$$corner || exit 1; done
	mkdir -p build/curves/runs
	for corner in tt slow fast; do rm -rf build/curves/runs/$$corner; mkdir -p build/curves/runs/$$corner; cp build/curves/$$corner/spec/curves/$$corner/*.txt build/curves/$$corner/spec/cm_range/$$corner/*.txt build/curves/runs/$$corner/; done
	$(BIN)/python -m sweeps.curves plot build/curves/runs doc
	$(SIGNOFF_ENV) $(BIN)/python -m sweeps.curves power build/curves/power doc/datasheet.md $(if $(JOBS),--cores $(JOBS))

# the stab testbench on the schematic with each stage's CM loop broken at the channel's strap and, in a patched
# copy under build/breaks, at a strap inside the stage as before the core was drawn
breaks: venv netlists
	$(SIGNOFF_ENV) $(BIN)/python -m sweeps.breaks $(if $(JOBS),--cores $(JOBS))

pending:
	@cat signoff/pending

clean:
	rm -rf build

# a design attempt on a copy: its counts and every figure of the sizing trade table, the CM error over mismatch
# included; ATTEMPT=adopted runs the same benches on a copy of the project as it stands
ATTEMPT ?= adopted
attempt: venv netlists
	$(SIGNOFF_ENV) $(BIN)/python -m sweeps.attempt $(if $(filter adopted,$(ATTEMPT)),--adopted,$(ATTEMPT)) $(if $(JOBS),--cores $(JOBS))
