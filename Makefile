L ?= 0.13,0.26,0.5
BENCH ?= function
CORNER ?= tt_1v20_27
CONFIG := signoff/outgmc7.toml
PYTHON ?= python3

.PHONY: all tables arrays sim test signoff budget layout drc lvs pex model sweeps datasheet

all: test signoff

tables:
	$(PYTHON) tables/gmid.py --lengths $(L) --out build/tables

arrays:
	$(PYTHON) ip/cap_arrays.py

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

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
	signoff extract signoff/integrator.toml integrator

budget model sweeps datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@false
