PYTHON ?= python3
CONFIG := signoff/yucan.toml
BENCHES := trim kick power function

.PHONY: tt test pytest signoff negres layout layout-png

# typical-corner benches and their table
tt: layout
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0
	( echo 'Written by make tt (signoff sim at tt, schematic with estimated wire loads).'; echo; \
	  cat build/signoff/yucan.sim.$(subst $(space),+,$(BENCHES))/spec/table.md ) > runs/tt_table.md

pytest:
	$(PYTHON) -m pytest -q tests

# the whole sign-off of the drawn core alone, then of every row on its extraction; SIGNOFF FAIL or ERROR
# ends with a non-zero exit
signoff: layout
	signoff run signoff/yucan_core.toml
	signoff run $(CONFIG)

test: pytest signoff

# NR cell characterisation at tt, and at CORNER when given
negres:
	PYTHONPATH=. $(PYTHON) benches/negres_char.py $(CORNER)

empty :=
space := $(empty) $(empty)

# drawn core: build/layout/yucan_core.gds and .mag, and the strap resistances in cells/straps.spice
layout:
	$(PYTHON) layout/yucan_core.py

# picture of the drawn core (doc/layout.png), through KLayout's Python module
PYTHON_EXE ?= $(error PYTHON_EXE must name a Python that has the klayout module)
layout-png: layout
	$(PYTHON_EXE) layout/picture.py build/layout/yucan_core.gds doc/layout.png
