L ?= 0.13,0.26,0.5
BENCH ?= function
CORNER ?= tt_1v20_27
CONFIG := signoff/outgmc7.toml
PYTHON ?= python3

comma := ,
space := $(subst ,, )
CORNERS := tt_1v20_27 ss_1v14_m40 ss_1v14_85 ff_1v26_85
MODEL_RUN = build/signoff/outgmc7.sim.model/spec/model
CROSSINGS := --at temp=-40,85 --at vdd=1.14,1.26

ADMITTANCE_CORNER := tt_1v20_27
ADMITTANCE_LOG := build/signoff/outgmc7.sim.admittance/spec/admittance/$(ADMITTANCE_CORNER)/run.log

.PHONY: all tables admittance arrays sim degeneration test signoff budget layout drc lvs pex model models crossings sweeps datasheet rtl cosim logic flow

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

# the fit and the agreement run at one corner; make sweeps and make budget read build/model/CORNER
keep_model = rm -rf build/model/$(1) && mkdir -p build/model/$(1) && \
	cp $(MODEL_RUN)/$(1)/*.raw $(MODEL_RUN)/$(1)/*.txt $(MODEL_RUN)/$(1)/*.log \
	$(MODEL_RUN)/$(1)/model_params.spice $(MODEL_RUN)/$(1)/integrator.osdi build/model/$(1)/

model:
	signoff sim $(CONFIG) model --corner $(CORNER)
	$(call keep_model,$(CORNER))

models:
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) -j 4
	$(foreach corner,$(CORNERS),$(call keep_model,$(corner)) &&) true

# the fit at the crossings of temperature and supply at every corner, for the loop's sweep
crossings:
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) $(CROSSINGS) -j 4
	for run in $(MODEL_RUN)/*_temp_*; do name=$$(basename $$run) && rm -rf build/model/$$name && \
	mkdir -p build/model/$$name && cp $$run/model_params.spice $$run/integrator.osdi \
	$$run/*.log build/model/$$name/; done

# model sweeps at the four corners, the loop, then the transistor THD sweep on two cores
sweeps: models crossings
	$(PYTHON) model/sweeps.py --command "make sweeps"

# reads build/model/CORNER (make models) and runs the noise and offset benches at tt_1v20_27
budget:
	$(PYTHON) model/budget.py

# reads build/signoff/outgmc7, build/signoff/integrator and doc/sweeps; writes doc/plots
datasheet:
	$(PYTHON) doc/datasheet.py --run build/signoff --sweeps doc/sweeps --out doc/datasheet.md --plots doc/plots

# Icarus image of tune_ctrl for ngspice's d_cosim (ivlng)
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -s tune_ctrl_cosim -o build/rtl/tune_ctrl_cosim.vvp rtl/tune_ctrl.sv rtl/tune_ctrl_cosim.sv

cosim: rtl
	ngspice -b benches/cosim_check.sp

# self-checking testbench of tune_ctrl in Icarus (about 20 s)
logic:
	$(PYTHON) benches/logic.py --folder build/logic

# tune_ctrl through ORFS at the slow and fast corners into build/flow (about 3 minutes)
flow:
	flow/run.sh
