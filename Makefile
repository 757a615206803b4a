# pencillayout build and sign-off
SHELL := /bin/bash

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
VENV := $(BUILD)/venv
PYTHON ?= $(VENV)/bin/python
BASE_PYTHON := $(shell command -v python3)
# The tests, the ring check and signoff's post scripts call python3, so the
# virtual environment comes first on the path
export PATH := $(abspath $(VENV))/bin:$(PATH)

CELLS := $(basename $(notdir $(wildcard layout/*.py)))
SCHEMATICS := $(basename $(notdir $(wildcard xschem/*.sch)))
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
NETLISTS := $(SCHEMATICS:%=$(BUILD)/netlist/%.spice)
LIBRARY := $(wildcard pencillayout/*.py pencillayout/*/*.py)

.PHONY: all layouts netlists venv check test rings signoff images clean

all: layouts netlists

layouts: $(GDS)

netlists: $(NETLISTS)

# the kit's PCell library writes a fixed file name in TMPDIR, so give each run its own
$(BUILD)/gds/%.gds: layout/%.py $(LIBRARY)
	@mkdir -p $(BUILD)/tmp/$*
	TMPDIR=$(abspath $(BUILD)/tmp/$*) klayout -zz -r $<

# xschem wants a writable ~/.xschem, so give it a scratch HOME of its own
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/netlist $(BUILD)/xschem_home/.xschem
	HOME=$(abspath $(BUILD)/xschem_home) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(BUILD)/netlist) -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Python packages the project imports, in a virtual environment of its own
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@$(BASE_PYTHON) -c 'import ensurepip, venv' 2>/dev/null || \
	  { echo "$(BASE_PYTHON) has no venv module; install python3-venv"; exit 1; }
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

check: all venv
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory rings || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== tests/misses"; cat tests/misses; \
	exit $$status

test: venv
	$(PYTHON) -m pytest -v tests

# Every HBT cell and detector cell must hold npn13G2 devices, each in its
# ring. On the lone guard rings the ring check stands in for LVS.
rings: layouts venv
	$(PYTHON) -m pencillayout.checks.rings $(filter $(BUILD)/gds/guard_ring_%,$(GDS)) \
	  --hbt $(filter $(BUILD)/gds/hbt_% $(BUILD)/gds/logdet_%,$(GDS))

# Both configurations run even when the first fails
signoff: all venv
	@status=0; \
	for config in primitives logdet; do \
	  signoff run signoff/$$config.toml 2>&1 | tee $(BUILD)/signoff-$$config.txt; \
	  test $${PIPESTATUS[0]} -eq 0 && tail -n 1 $(BUILD)/signoff-$$config.txt | \
	    grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

# pictures for doc/primitives.rst, committed beside their script
images: layouts venv
	$(PYTHON) doc/images/render.py

clean:
	rm -rf $(BUILD)
