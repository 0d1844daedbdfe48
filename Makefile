PYTHON_VERSION ?= 3.11
VENV := .venv
PY := $(VENV)/bin/python
CELLS := ev_inv_1 ev_inv_4 ev_buf_2 ev_tiehi ev_tielo ev_tap_bias ev_fill_1
CONFIG := signoff/evwell.toml

.PHONY: all cells cell lef size extract lib rules test signoff venv clean

all: cells

# PYTHON ENVIRONMENT
$(VENV)/done: requirements.txt
	python$(PYTHON_VERSION) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/done

# LAYOUT AND LEF
cells: venv
	$(PY) -m evwell.build $(CELLS)

cell: venv
	$(PY) -m evwell.build $(CELL)

lef: cells
	cp build/lef/*.lef lef/

# SIZING, on demand and never in CI
size: venv
	$(PY) -m evwell.sizing $(or $(CELL),$(CELLS))

# SIGN-OFF
extract: cells
	signoff extract $(CONFIG)

# LIBERTY, on the netlists of signoff extract
CORNERS := tt ss

lib: venv
	$(PY) -m evwell.characterise $(CORNERS)

# OWN RULE DECK, on the cells as built
rules: venv
	$(PY) -m evwell.rules $(CELLS)

test: venv
	$(PY) -m pytest -q tests

signoff: cells
	signoff run $(CONFIG)

clean:
	rm -rf build
