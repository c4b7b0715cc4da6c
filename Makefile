PYTHON_VERSION ?= 3.12.1
BASE_PYTHON ?= $(HOME)/.pyenv/versions/$(PYTHON_VERSION)/bin/python
ifeq ($(wildcard $(BASE_PYTHON)),)
BASE_PYTHON := /root/.pyenv/versions/$(PYTHON_VERSION)/bin/python
endif
VENV := .venv
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := zc_latch_x1 zc_slice_empty
TAIL_CELLS := zc_latch_x1

.PHONY: all setup gds lef arrays views rails nets signoff swing commit-views test pytest clean

all: signoff

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(BASE_PYTHON) -m pip install --quiet uv==0.13.15
	$(BASE_PYTHON) -m uv venv --clear --python $(BASE_PYTHON) $(VENV)
	$(BASE_PYTHON) -m uv pip install --python $(VENV)/bin/python -r requirements.txt
	touch $@

gds: setup
	$(PY) -m zocal.build gds $(CELLS) --out build/gds

lef: gds
	mkdir -p build/lef
	for cell in $(CELLS); do \
	  ZOCAL_GDS=build/gds/$$cell.gds ZOCAL_CELL=$$cell ZOCAL_LEF=build/lef/$$cell.lef \
	    magic -dnull -noconsole -rcfile $(MAGICRC) scripts/write_lef.tcl > build/lef/$$cell.magic.log 2>&1 || exit 1; \
	  test -s build/lef/$$cell.lef || { echo "no LEF written for $$cell"; exit 1; }; \
	done

arrays: gds
	$(PY) -m zocal.arrays build/gds cdl build/gds build/cdl
	$(PY) -m zocal.sweep build/gds build/cdl

views: gds lef arrays

# committed views are refreshed from the build only on request
commit-views: views
	cp build/lef/*.lef lef/

signoff: views
	signoff run signoff/zocal.toml
	signoff run signoff/arrays.toml

pytest: setup
	$(PY) -m pytest -q tests

# the project's own rail check on every slice: 10 mA at a fed end, 35 vias per cut in each rail
rails: gds
	for cell in $(CELLS); do \
	  $(PY) -m zocal.checks.rails --current-ma 10 --vias-required 35 --gds build/gds/$$cell.gds --cell $$cell || exit 1; \
	done

# the empty slice has no device for lvs, so its nets are traced here: no short, guards on VEE
nets: gds
	$(PY) -m zocal.checks.nets build/gds/zc_slice_empty.gds zc_slice_empty --guards

# the project's swing check reads the figures of the sign-off run just made
swing: signoff
	$(PY) -m zocal.checks.swing $(TAIL_CELLS)

# the tests, then every view rebuilt and judged whole, then what is still open
test: pytest rails nets signoff swing
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
