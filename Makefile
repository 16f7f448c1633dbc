# PYTHON
# Python packages go into a virtual environment, because pip refuses a distribution's own Python (externally
# managed). Its bin/ comes first on PATH, so that the benches that signoff starts as python3 run in it too.
VENV := build/venv
PYTHON_PACKAGES := pytest numpy matplotlib
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3

CONFIG := signoff/yucan.toml
BENCHES := trim kick power function

.PHONY: tt test pytest signoff model venv ctrl ctrl-flow negres linearity compression crossings mismatch qen startup roundoff window layout layout-png

# typical-corner benches and their table
tt: layout
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0
	( echo 'Written by make tt (signoff sim at tt, extracted core with the schematic coils and board).'; echo; \
	  cat build/signoff/yucan.sim.$(subst $(space),+,$(BENCHES))/spec/table.md ) > runs/tt_table.md

# the tests read the strap resistances that make layout writes
pytest: venv layout
	$(PYTHON) -m pytest -q tests

# the whole sign-off of the drawn core alone, then of every row on its extraction; SIGNOFF FAIL or ERROR
# ends with a non-zero exit
signoff: layout
	signoff run signoff/yucan_core.toml
	signoff run $(CONFIG)

test: venv model pytest signoff

# The environment sees the system's site packages, so that what the host already has is not fetched again.
venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python3 -m pip install -q --no-cache-dir --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

# Verilog-A model, compiled here as a check; the model bench compiles its own copy in each run folder
MODEL_OSDI := build/model/yucan.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/yucan.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# control logic: Icarus testbench, and the OpenROAD flow with its slow and fast timing, into build/ctrl/
ctrl:
	SIGNOFF_DIR=build/ctrl/bench $(PYTHON) -m yucan.ctrl_bench

ctrl-flow:
	SIGNOFF_DIR=build/ctrl/flow $(PYTHON) -m yucan.ctrl_flow

# NR cell characterisation at the locked corners (runs/negres_*.csv, doc/negres.png)
negres: layout
	@$(call record_sim,$(RECORD_RUNS)/negres,negres --corner $(LOCKED) --schematic -j 2)
	$(PYTHON) -m yucan.records negres $(RECORD_RUNS)/negres --corners $(LOCKED) --records runs --figure doc/negres.png

empty :=
space := $(empty) $(empty)

# RECORDS
# Benches that CI does not run, from their own configuration. Each bench writes figures.csv in its run folder, and
# yucan.records gathers those into the record in runs/, failures too.
RECORDS := records/yucan_records.toml
RECORD_RUNS := build/records
LOCKED := tt,ss_hot,ss_cold,ff_cold

# $(call record_sim,FOLDER,ARGUMENTS): one signoff sim run, with its command in FOLDER.command for the record, and the
# command and signoff's output in FOLDER.log
record_sim = mkdir -p $(dir $(1)) && echo 'signoff sim $(RECORDS) $(2) --out $(1)' > $(1).command && tee $(1).log < $(1).command && \
	{ signoff sim $(RECORDS) $(2) --out $(1) >> $(1).log 2>&1 || echo "signoff sim exited with $$?" >> $(1).log; }

# crossings of supply, temperature, passives, coil metal, VSS inductance and reference current
CROSSINGS := ff_1v7_85c ss_1v9_m40c ff_cap_high ss_cap_low coil_ss_cold coil_ff_cold coil_ss_hot coil_ff_1v7_85c \
	lvss_tt lvss_ss_cold iref_low_tt iref_low_ff_cold
crossing.ff_1v7_85c := --corner ff_cold --at vdd=1.7 --at temp=85
crossing.ss_1v9_m40c := --corner ss_cold --at vdd=1.9 --at temp=-40
crossing.ff_cap_high := --corner ff_cold_cap_high
crossing.ss_cap_low := --corner ss_hot_cap_low
crossing.coil_ss_cold := --corner ss_cold --at coiltc=0.0039
crossing.coil_ff_cold := --corner ff_cold --at coiltc=0.0039
crossing.coil_ss_hot := --corner ss_hot --at coiltc=0.0039
crossing.coil_ff_1v7_85c := --corner ff_cold --at vdd=1.7 --at temp=85 --at coiltc=0.0039
crossing.lvss_tt := --corner tt --at lvss=2e-10
crossing.lvss_ss_cold := --corner ss_cold --at lvss=2e-10
crossing.iref_low_tt := --corner tt --at iref=80e-6
crossing.iref_low_ff_cold := --corner ff_cold --at iref=80e-6

# one target a case, so that make -j runs cases side by side
CROSSING_LOGS := $(foreach case,$(CROSSINGS),$(RECORD_RUNS)/crossings/$(case).log)
.PHONY: $(CROSSING_LOGS)

crossings: $(CROSSING_LOGS)
	$(PYTHON) -m yucan.records crossings $(RECORD_RUNS)/crossings $(CROSSINGS) --record runs/crossings.csv

$(CROSSING_LOGS): $(RECORD_RUNS)/crossings/%.log: layout
	@$(call record_sim,$(RECORD_RUNS)/crossings/$*,trim kick power $(crossing.$*) --samples 0 -j 2)

# 30 fixed-seed mismatch samples of the trim and the kick at tt
MISMATCH_JOBS ?= 2

mismatch: layout
	@$(call record_sim,$(RECORD_RUNS)/mismatch,trim kick --corner tt --samples 30 -j $(MISMATCH_JOBS))
	$(PYTHON) -m yucan.records mismatch $(RECORD_RUNS)/mismatch --samples 30 --record runs/mismatch.csv

# one step of a redesign of the notch: the trim's choice and the least stability margin at the locked corners,
# added to runs/window.csv as STEP with its CHANGE
window: layout
	@test -n "$(STEP)" -a -n "$(CHANGE)" || { echo 'make window needs STEP=... CHANGE="..."' >&2; exit 2; }
	@$(call record_sim,$(RECORD_RUNS)/window,window --corner $(LOCKED) -j 4)
	$(PYTHON) -m yucan.window $(RECORD_RUNS)/window --step "$(STEP)" --change "$(CHANGE)" --record runs/window.csv

# P1dB and IIP3 against VTUNE on the model, fitted at each corner
LINEARITY_CORNERS := tt,ss_hot,ff_cold

linearity: layout
	@$(call record_sim,$(RECORD_RUNS)/linearity,linearity --corner $(LINEARITY_CORNERS) -j 3)
	$(PYTHON) -m yucan.records linearity $(RECORD_RUNS)/linearity --corners $(LINEARITY_CORNERS) --record runs/linearity.csv

# The 1 dB point of one tone at each band's passed centre, on the extracted core and on the model fitted at the same
# corner; each corner takes about 15 minutes of transistor transients
COMPRESSION_CORNERS := tt,ss_hot,ss_cold,ff_cold

compression: layout
	@$(call record_sim,$(RECORD_RUNS)/compression,compression --corner $(COMPRESSION_CORNERS) -j 4)
	$(PYTHON) -m yucan.records compression $(RECORD_RUNS)/compression --corners $(COMPRESSION_CORNERS) --record runs/compression.csv

# NR tail settling after QEN rises; one run a case, so that a failed case leaves the others their own figures.csv
QEN_CASES := tt ss_hot ss_cold ff_cold ss_1v9_m40c
qen.tt := --corner tt
qen.ss_hot := --corner ss_hot
qen.ss_cold := --corner ss_cold
qen.ff_cold := --corner ff_cold
qen.ss_1v9_m40c := --corner ss_cold --at vdd=1.9 --at temp=-40

qen: layout
	@$(foreach case,$(QEN_CASES),$(call record_sim,$(RECORD_RUNS)/qen/$(case),qen $(qen.$(case)) -j 1) &&) true
	$(PYTHON) -m yucan.records qen $(RECORD_RUNS)/qen $(QEN_CASES) --record runs/qen_settling.csv

# NR tail reference after supply ramps of 10 ns and 1 us, on the schematic: the locked corners, tt at both ends of
# the temperature range and the crossings of supply and passives
STARTUP_CASES := tt ss_hot ss_cold ff_cold tt_m40c tt_85c ff_cap_high ss_cap_low ff_1v7_85c ss_1v9_m40c
startup.tt := --corner tt
startup.ss_hot := --corner ss_hot
startup.ss_cold := --corner ss_cold
startup.ff_cold := --corner ff_cold
startup.tt_m40c := --corner tt --at temp=-40
startup.tt_85c := --corner tt --at temp=85
startup.ff_cap_high := --corner ff_cold_cap_high
startup.ss_cap_low := --corner ss_hot_cap_low
startup.ff_1v7_85c := --corner ff_cold --at vdd=1.7 --at temp=85
startup.ss_1v9_m40c := --corner ss_cold --at vdd=1.9 --at temp=-40

startup:
	@$(foreach case,$(STARTUP_CASES),$(call record_sim,$(RECORD_RUNS)/startup/$(case),startup $(startup.$(case)) --schematic --samples 0 -j 1) &&) true
	$(PYTHON) -m yucan.records startup $(RECORD_RUNS)/startup $(STARTUP_CASES) --record runs/startup.csv

# WLAN figures with +1 pA and -1 pA into the L1 branch at the trimmed point
ROUNDOFF_CORNERS := tt,ff_cold

roundoff: layout
	@$(call record_sim,$(RECORD_RUNS)/roundoff,roundoff --corner $(ROUNDOFF_CORNERS) -j 2)
	$(PYTHON) -m yucan.records roundoff $(RECORD_RUNS)/roundoff --corners $(ROUNDOFF_CORNERS) --record runs/roundoff.csv

# curves of the datasheet at the typical and extreme corners (doc/datasheet_*.png)
DATASHEET_CORNERS := tt,ss_hot,ff_cold
.PHONY: datasheet

datasheet: layout
	@$(call record_sim,$(RECORD_RUNS)/datasheet,curves --corner $(DATASHEET_CORNERS) -j 3)
	@$(call record_sim,$(RECORD_RUNS)/band_change,function --corner tt -j 1)
	$(PYTHON) -m yucan.datasheet $(RECORD_RUNS)/datasheet --corners $(DATASHEET_CORNERS) --out doc --band-change $(RECORD_RUNS)/band_change

# drawn core: build/layout/yucan_core.gds and .mag, and the strap resistances in build/layout/straps.spice
layout:
	$(PYTHON) layout/yucan_core.py

# picture of the drawn core (doc/layout.png), through KLayout's Python module
PYTHON_EXE ?= $(error PYTHON_EXE must name a Python that has the klayout module)
layout-png: layout
	$(PYTHON_EXE) layout/picture.py build/layout/yucan_core.gds doc/layout.png
