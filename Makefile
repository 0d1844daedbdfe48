PYTHON_VERSION ?= 3.11
VENV := .venv
PY := $(VENV)/bin/python
CELLS := ev_inv_1 ev_inv_4 ev_buf_2 ev_tiehi ev_tielo ev_tap_bias ev_fill_1 ev_dff_qqn
KIT_CELLS := sg13g2_inv_1 sg13g2_inv_4 sg13g2_buf_2
CORNERS := tt ss
TRIMMED := tt_vnw_low tt_vnw_high ss_vnw_low ss_vnw_high
CONFIG := signoff/evwell.toml
VNW_CONFIG := signoff/evwell_vnw.toml

DRAWING := evwell/build.py evwell/cdl.py evwell/kit.py evwell/layout.py evwell/lef.py evwell/magic_devices.py \
	evwell/rings.py evwell/template.py evwell/templates/devices.tcl.j2 $(wildcard evwell/cells/*.py)
CHARACTERISER := evwell/characterise.py evwell/cdl.py evwell/kit.py evwell/logic.py evwell/ngspice.py \
	evwell/project.py evwell/templates/liberty.lib.j2 evwell/delay_index.toml evwell/step_rule.toml

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBDIR := build/lib
LIBS := $(CORNERS:%=$(LIBDIR)/evwell_%.lib)
TRIMMED_LIBS := $(TRIMMED:%=$(LIBDIR)/evwell_%.lib)
KIT_NETLISTS := $(KIT_CELLS:%=build/extracted/%.spice)
KIT_LIBS := $(CORNERS:%=build/kit/kit_%.lib)
BLOCK_RESULTS := build/block/results/ihp-sg13g2/evwell_block/base
BLOCK := $(BLOCK_RESULTS)/6_final.odb

.PHONY: all cells cell lef size extract lib platform block kit-lib kit-table index-study step-study vnw-table corner-map \
	datasheets rules test \
	signoff venv clean

# THE LIBRARY
all: cells extract lib block rules

# PYTHON ENVIRONMENT
$(VENV)/done: requirements.txt
	python$(PYTHON_VERSION) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/done

# LAYOUT AND LEF
build/gds/%.gds: cells/%.cdl $(DRAWING) | $(VENV)/done
	$(PY) -m evwell.build $*

cells: $(GDS)

# one cell drawn again whatever its age, as a planted fault needs
cell: | $(VENV)/done
	$(PY) -m evwell.build $(CELL)

lef: $(GDS)
	cp build/lef/*.lef lef/

# SIZING, on demand and never in CI
size: | $(VENV)/done
	$(PY) -m evwell.sizing $(or $(CELL),$(CELLS))

# EXTRACTION
$(NETLISTS) &: $(GDS) $(CELLS:%=cells/%.cdl) $(CONFIG)
	signoff extract $(CONFIG) $(CELLS)

extract: $(NETLISTS)

# LIBERTY, on the extracted netlists, at VNW = VDD and trimmed
# a cell with a pending liberty row is left out of every view
$(LIBS) $(TRIMMED_LIBS) &: $(NETLISTS) $(CELLS:%=cells/%.v) $(CELLS:%=lef/%.lef) $(CHARACTERISER) $(VNW_CONFIG) \
		signoff/pending | $(VENV)/done
	$(PY) -m evwell.characterise $(CORNERS) $(TRIMMED) --out $(LIBDIR)

# every view checked again, whether or not it was remade; the input bound needs the kit cells on our characteriser
lib: $(LIBS) $(TRIMMED_LIBS) $(KIT_LIBS)
	$(PY) -m evwell.characterise --check $(LIBS) $(TRIMMED_LIBS)
	$(PY) -m evwell.matching --pending signoff/pending $(LIBS) $(TRIMMED_LIBS)
	$(PY) -m evwell.capacitance --pending signoff/pending --kit build/kit $(LIBS) $(TRIMMED_LIBS)

# ROUTED BLOCK, ORFS on a copy of the kit's platform with our cells laid over it
build/platform/config.mk: $(GDS) $(LIBS) $(wildcard block/platform/*) evwell/platform.py | $(VENV)/done
	$(if $(FLOW_HOME),,$(error FLOW_HOME is not set, so the kit's ORFS platform cannot be found))
	$(PY) -m evwell.platform --kit $(FLOW_HOME)/platforms/ihp-sg13g2 --overlay block/platform \
		--out build/platform --site-lef build/lef/evwell_site.lef --lef $(CELLS:%=build/lef/%.lef) \
		--lib $(LIBS) --gds $(GDS)

platform: build/platform/config.mk

# yosys-abc can hang on a long TMPDIR, so the flow gets /tmp
$(BLOCK): build/platform/config.mk $(filter-out block/platform,$(wildcard block/*))
	rm -rf build/block
	TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) \
		PLATFORM_DIR=$(abspath build/platform) WORK_HOME=$(abspath build/block)

block: $(BLOCK)

# KIT CELLS ON OUR CHARACTERISER, for comparison only and never in build/lib
$(KIT_NETLISTS) &: $(CONFIG)
	signoff extract $(CONFIG) $(KIT_CELLS)

$(KIT_LIBS) &: $(KIT_NETLISTS) $(CHARACTERISER) | $(VENV)/done
	$(PY) -m evwell.characterise $(CORNERS) --kit $(KIT_CELLS)

kit-lib: $(KIT_LIBS)

kit-table: $(KIT_LIBS) | $(VENV)/done
	$(PY) -m evwell.kit_table $(CORNERS)

# STUDIES, outside CI
index-study: $(NETLISTS) | $(VENV)/done
	$(PY) -m evwell.studies.index

step-study: $(NETLISTS) | $(VENV)/done
	$(PY) -m evwell.studies.step

vnw-table: | $(VENV)/done
	$(PY) -m evwell.studies.vnw_views

corner-map: $(NETLISTS) $(KIT_NETLISTS) | $(VENV)/done
	$(PY) -m evwell.studies.corners

# DATASHEETS, from the committed views, the kit cells and signoff's last report (REPORT= names another)
datasheets: $(GDS) $(KIT_LIBS) $(CORNERS:%=lib/evwell_%.lib) $(TRIMMED:%=lib/evwell_%.lib) $(CELLS:%=lef/%.lef) \
		$(CELLS:%=cells/%.cdl) $(CELLS:%=cells/%.v) $(CONFIG) $(VNW_CONFIG) signoff/pending evwell/datasheet.py \
		evwell/kit_table.py | $(VENV)/done
	$(PY) -m evwell.datasheet $(if $(REPORT),--report $(REPORT))

# OWN RULE DECK, on the cells as built
rules: $(GDS) | $(VENV)/done
	$(PY) -m evwell.rules $(CELLS)

# everything the tests read is built first, so that no worker builds it; the kit test reads the kit cells'
# Liberty and the block test the routed DEF
test: $(GDS) $(NETLISTS) $(LIBS) $(TRIMMED_LIBS) $(KIT_LIBS) $(BLOCK) | $(VENV)/done
	$(PY) -m pytest -q -n $(shell nproc) tests

signoff: all
	status=0; signoff run $(CONFIG) || status=$$?; signoff run $(VNW_CONFIG) || status=$$?; exit $$status

clean:
	rm -rf build
