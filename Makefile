SHELL := /bin/bash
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
CELLS := zc_latch_x1 zc_dff_x1 zc_slice_empty zc_buf_x1 zc_div2_x1 zc_bias
ARRAY_SLICES := zc_latch_x1 zc_dff_x1 zc_div2_x1 zc_buf_x1 zc_slice_empty zc_bias
TAIL_CELLS := zc_latch_x1 zc_dff_x1 zc_buf_x1 zc_div2_x1
LIBERTY_CELLS := zc_latch_x1 zc_buf_x1 zc_dff_x1 zc_div2_x1
JOBS ?= $(shell nproc)

.PHONY: all setup gds lef arrays array-benches views extract characterise lib verilog datasheets rails nets signoff swing \
	commit-views test pytest coupling kit-constants clean

all: signoff

setup: $(VENV)/.done

# ihp-gdsfactory goes in without its dependencies, because the kit-constants study only reads its source files
$(VENV)/.done: requirements.txt requirements-nodeps.txt
	$(BASE_PYTHON) -m pip install --quiet uv==0.13.15
	$(BASE_PYTHON) -m uv venv --clear --python $(BASE_PYTHON) $(VENV)
	$(BASE_PYTHON) -m uv pip install --python $(VENV)/bin/python -r requirements.txt
	$(BASE_PYTHON) -m uv pip install --python $(VENV)/bin/python --no-deps -r requirements-nodeps.txt
	touch $@

gds: setup
	$(PY) -m zocal.build gds $(CELLS) --out build/gds

lef: gds
	mkdir -p build/lef
	for cell in $(CELLS); do \
	  rm -f build/lef/$$cell.lef; \
	  if [ -n "$${ZOCAL_OUTPUTS+set}" ]; then outputs="$$ZOCAL_OUTPUTS"; \
	  else outputs=$$($(PY) -m zocal.characterise.config outputs $$cell) || exit 1; fi; \
	  ZOCAL_GDS=build/gds/$$cell.gds ZOCAL_CELL=$$cell ZOCAL_LEF=build/lef/$$cell.lef ZOCAL_OUTPUTS="$$outputs" \
	    magic -dnull -noconsole -rcfile $(MAGICRC) scripts/write_lef.tcl > build/lef/$$cell.magic.log 2>&1 \
	    || { echo "magic wrote no LEF for $$cell, see build/lef/$$cell.magic.log"; exit 1; }; \
	  test -s build/lef/$$cell.lef || { echo "no LEF written for $$cell"; exit 1; }; \
	  grep -q '^ *PIN ' build/lef/$$cell.lef || { echo "the LEF of $$cell has no PIN"; exit 1; }; \
	done

# arrays of slices that are not in CELLS yet are reported and skipped
arrays: gds
	$(PY) -m zocal.arrays build/gds cdl build/gds build/cdl --unbuilt $(filter-out $(CELLS),$(ARRAY_SLICES))
	$(PY) -m zocal.sweep build/gds build/cdl

# the array decks are generated and committed
array-benches: setup
	$(PY) -m zocal.array_benches

views: gds lef arrays

# characterisation on the netlists that signoff extract writes, so that signoff simulates the same circuit
extract: views
	signoff extract signoff/zocal.toml $(LIBERTY_CELLS)

characterise: extract
	$(PY) -m zocal.characterise $(LIBERTY_CELLS) --jobs $(JOBS) --out build/characterise

lib: characterise
	$(PY) -m zocal.characterise.liberty $(LIBERTY_CELLS) --results build/characterise --lef build/lef --out build/lib

# the Verilog models carry the committed Liberty's delays
verilog: setup
	$(PY) -m zocal.characterise.verilog $(LIBERTY_CELLS) --lib lib/zocal_tt.lib --out build/verilog

# committed views are refreshed from the build only on request
commit-views: views lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(PY) -m zocal.characterise.verilog $(LIBERTY_CELLS) --lib lib/zocal_tt.lib --out verilog

# datasheets quote the spec table of the last sign-off run and the committed Liberty; zc_bias has no Liberty,
# and its page holds its pins and spec rows
datasheets: setup
	$(PY) -m zocal.characterise.datasheet $(LIBERTY_CELLS) zc_bias --out doc/datasheets

# both configurations run whole; the last two lines are their verdicts
signoff: views lib
	@status=0; \
	for config in zocal arrays; do \
	  signoff run signoff/$$config.toml | tee build/signoff-$$config.txt; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	echo "verdicts (signed off only where both read SIGNOFF PASS):"; \
	tail -n 1 build/signoff-zocal.txt; \
	tail -n 1 build/signoff-arrays.txt; \
	exit $$status

pytest: setup
	$(PY) -m pytest -q tests

# the project's own rail check on every slice: 10 mA at a fed end, 35 vias per cut in each rail
rails: gds
	for cell in $(CELLS); do \
	  $(PY) -m zocal.checks.rails --current-ma 10 --vias-required 35 --gds build/gds/$$cell.gds --cell $$cell || exit 1; \
	done

# the empty slice and the empty-beside-empty array have no device for lvs, so their nets are traced here:
# no short, guards on VEE
nets: gds arrays
	$(PY) -m zocal.checks.nets build/gds/zc_slice_empty.gds zc_slice_empty --guards
	$(PY) -m zocal.checks.nets build/gds/zc_array_empty_empty.gds zc_array_empty_empty --guards

# the project's swing check reads the figures of the sign-off run just made
swing: signoff
	$(PY) -m zocal.checks.swing $(TAIL_CELLS)

# the project's coupling check on every cell whose case table has a [coupling] table: clock and switching wires
# against both wires of each pair on the extracted netlist, and output pairs traced for neighbours in the GDS
coupling: gds
	cells=$$($(PY) -m zocal.checks.coupling --list) || exit 2; \
	[ -n "$$cells" ] || { echo "no case table has a [coupling] table"; exit 2; }; \
	signoff extract signoff/zocal.toml $$cells && $(PY) -m zocal.checks.coupling $$cells --pending signoff/pending

# the tests, then every view rebuilt and judged whole, then what is still open and the two verdicts
test: pytest kit-constants rails nets coupling signoff swing hbt-study divider-study div2-study bias-study
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@echo "verdicts (signed off only where both read SIGNOFF PASS):"
	@tail -n 1 build/signoff-zocal.txt
	@tail -n 1 build/signoff-arrays.txt

clean:
	rm -rf build

# the values that ihp-gdsfactory hard-codes against the kit's own files; the report is committed, and a
# difference is reported, never judged
kit-constants: setup
	$(PY) -m zocal.kitconst --table tests/cases/kit_constants.toml --out doc/kit_constants.rst

# the divider's top frequency from the sign-off run against a longer run at that frequency and 1 GHz above
.PHONY: div2-study
div2-study: signoff
	signoff extract signoff/zocal.toml zc_buf_x1 zc_div2_x1
	$(PY) studies/div2_speed/run.py --agreement

# two extracted latches wired as a divider: top input frequency at tt and ss with 200 mV on Q, and the
# comparison with the latch's toggle rate
.PHONY: divider-study
divider-study: signoff
	$(PY) studies/latch_divider/run.py

# the HBT check on the extracted latch with V_RE forced to 0.50 V, where it must flag V_CE, and to 0.56 V
.PHONY: hbt-study
hbt-study: gds
	signoff extract signoff/zocal.toml zc_latch_x1
	$(PY) studies/low_vre/run.py

# the candidate bias reference on schematic: V_RE over corners, temperature and supply at a full row's tail
# bases, and on a supply ramp; the committed page is written by the same script without --out
.PHONY: bias-study
bias-study: setup
	mkdir -p build/studies/bias_reference
	$(PY) studies/bias_reference/run.py --jobs $(JOBS) --out build/studies/bias_reference/results.md
