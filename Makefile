PYTHON ?= python3
CONFIG := signoff/yucan.toml
BENCHES := trim kick power function

.PHONY: tt test pytest signoff negres

# typical-corner benches and their table
tt:
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0
	( echo 'Written by make tt (signoff sim at tt, schematic with estimated wire loads).'; echo; \
	  cat build/signoff/yucan.sim.$(subst $(space),+,$(BENCHES))/spec/table.md ) > runs/tt_table.md

pytest:
	$(PYTHON) -m pytest -q tests

# the whole sign-off; SIGNOFF FAIL or ERROR ends with a non-zero exit
signoff:
	signoff run $(CONFIG)

test: pytest signoff

# NR cell characterisation at tt, and at CORNER when given
negres:
	PYTHONPATH=. $(PYTHON) benches/negres_char.py $(CORNER)

empty :=
space := $(empty) $(empty)
