L ?= 0.13,0.26,0.5
BENCH ?= function
CORNER ?= tt_1v20_27
CONFIG := signoff/outgmc7.toml
PYTHON ?= python3

ADMITTANCE_CORNER := tt_1v20_27
ADMITTANCE_LOG := build/signoff/outgmc7.sim.admittance/spec/admittance/$(ADMITTANCE_CORNER)/run.log

.PHONY: all tables admittance arrays sim degeneration test signoff budget layout drc lvs pex model sweeps datasheet

all: test signoff

tables:
	$(PYTHON) tables/gmid.py --lengths $(L) --out build/tables

admittance:
	signoff sim $(CONFIG) admittance --corner $(ADMITTANCE_CORNER)
	$(PYTHON) ip/node_admittance.py $(ADMITTANCE_LOG) --corner $(ADMITTANCE_CORNER) --netlist extracted

arrays:
	$(PYTHON) ip/cap_arrays.py

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

degeneration:
	$(PYTHON) benches/degeneration.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

layout:
	$(PYTHON) layout/integrator.py

drc:
	signoff run signoff/integrator.toml --only drc

lvs:
	signoff run signoff/integrator.toml --only lvs

pex:
	signoff extract -D merged= signoff/integrator.toml integrator
	$(PYTHON) layout/merge_fingers.py build/extracted/integrator.spice build/extracted/integrator_merged.spice

budget model sweeps datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@false
