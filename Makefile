SHELL := /bin/bash
VENV  := build/venv
PY    := $(VENV)/bin/python3
# post scripts run as "python3 measure/X.py": the project's venv comes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SIM   := signoff sim signoff/olegrayladder.toml

.PHONY: all venv rtl stepper-cells test ramp ramp-note carry crossings stepper-cases signoff signoff-models signoff-core clean
all: venv rtl

# Python for the measurements: numpy, scipy, matplotlib, pytest (requirements.txt)
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PY) -m pip install -q -r requirements.txt
	touch $@

# The stepper, compiled for ngspice's d_cosim (Icarus)
rtl: build/rtl/ogl_stepper.vvp
build/rtl/ogl_stepper.vvp: rtl/ogl_stepper.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The stepper synthesised to the kit's standard cells (typical Liberty) and written as one SPICE
# subcircuit for the power bench (generated; rtl/cells_to_spice.py)
CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
stepper-cells: build/rtl/ogl_stepper_cells.sp
build/rtl/ogl_stepper_cells.sp: rtl/ogl_stepper.sv rtl/cells_to_spice.py
	@mkdir -p $(@D)
	yosys -q -p "read_slang rtl/ogl_stepper.sv; synth -top ogl_stepper -flatten; \
	  dfflibmap -liberty $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  abc -liberty $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; \
	  write_verilog -noattr -noexpr build/rtl/ogl_stepper_syn.v"
	$(PY) rtl/cells_to_spice.py build/rtl/ogl_stepper_syn.v $(CELLS)/spice/sg13g2_stdcell.spice $@

# The stepper's directed wake and ready cases (second review of the plan, cases 1 and 3), in Icarus.
# Prints "checks = N" and "failures = N"; signoff's stepper_cases bench judges them.
stepper-cases:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/wake_cases.vvp tb/ogl_stepper_wake_cases.sv rtl/ogl_stepper.sv
	vvp -n build/rtl/wake_cases.vvp

# The measurements' own tests
test: venv rtl stepper-cells
	$(PY) -m pytest -q tests

# Main job: the whole circuit's ramp at typical (the core extracted), its transfer printed and plotted
RAMP_LOG := build/signoff/olegrayladder.sim.ramp/spec/ramp/tt/run.log
ramp-note:
	@echo "ramp: about 13 minutes of ngspice (log: $(RAMP_LOG)), after about 2 minutes of drawing and extracting the core if build/ has none"
ramp: ramp-note venv rtl extracted
	$(SIM) ramp --corner tt --samples 0
	$(PY) measure/plot_ramp.py build/signoff/olegrayladder.sim.ramp/spec/ramp/tt/ramp.txt build/ramp_tt.png --table

# the worst one-code steps only (carry bench, a study: doc/excursion.md), at the three corners
carry: venv rtl extracted
	signoff sim benches/studies.toml carry --samples 0

# each block's shortest bench once at the crossings of the ranges (outside CI; doc/crossings.md)
CROSSINGS := ss_cold_3v6,ss_cold_bcs,ss_cold_3v6_bcs,ff_hot_3v0,ff_hot_wcs,ff_hot_3v0_wcs
crossings: venv rtl extracted
	signoff sim benches/crossings.toml startup stability vddl_late core_dc driver switch_ron settling \
	  --corner $(CROSSINGS) --samples 0 -j 6 | tee build/crossings.txt

# The project's sign-off, whole, on each configuration (as CI runs it)
signoff: signoff-models signoff-core
signoff-models: venv rtl stepper-cells extracted
	signoff run signoff/olegrayladder.toml
signoff-core: venv rtl extracted
	signoff run signoff/ogl_core.toml

clean:
	rm -rf build

# The core drawn by script (layout/ogl_core.py: KLayout, the kit's PCells one at a time): the GDS
# (build/gds, not committed) and its picture (doc/layout-ogl_core.png).
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout: venv build/gds/ogl_core.gds
build/gds/ogl_core.gds: layout/ogl_core.py
	@mkdir -p $(@D)
	$(KLAYOUT) -r layout/ogl_core.py -rd gds=$@ -rd png=doc/layout-ogl_core.png

# LU.b and the space beside wide lines, measured on the drawn core (fails when either is broken)
rules: venv build/gds/ogl_core.gds
	$(PY) measure/rules.py build/gds/ogl_core.gds ogl_core

# The extracted core: Magic's flat netlist (signoff extract), each device's fingers merged into one
# card (layout/merge_fingers.py), for the sign-off configurations' `extracted`
extracted: build/pex/ogl_core.spice
build/pex/ogl_core.spice: build/gds/ogl_core.gds layout/merge_fingers.py
	signoff extract layout/magic.toml ogl_core
	@mkdir -p $(@D)
	$(PY) layout/merge_fingers.py build/extracted/ogl_core.spice $@
.PHONY: layout rules extracted

# The model compiled for ngspice (OpenVAF)
build/model/olegrayladder.osdi: model/olegrayladder.va
	@mkdir -p $(@D)
	openvaf $< -o $@ >&2

# The stepper's reset test in Icarus (prints reset_samples, reset_unknowns)
build/rtl/ogl_stepper_reset.vvp: tb/ogl_stepper_reset.sv rtl/ogl_stepper.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# The stepper bench's seeded stimulus (generated, committed beside its generator)
benches/inc/stepper_stim.inc: benches/inc/make_stepper_stim.py
	python3 $<

# signoff's command bench "stepper": benches/stepper.sp (the stepper in d_cosim, the model as the DAC)
# and the reset test, both in SIGNOFF_DIR; measure/stepper.py prints failures, checks and
# reset_unknowns, or nothing and exits non-zero
stepper-bench: rtl build/model/olegrayladder.osdi build/rtl/ogl_stepper_reset.vvp benches/inc/stepper_stim.inc
	@test -n "$(SIGNOFF_DIR)" -a -f "$(SIGNOFF_HEADER)" || { echo "stepper-bench: run by signoff's bench stepper (no SIGNOFF_DIR or SIGNOFF_HEADER)" >&2; exit 1; }
	@rm -f $(SIGNOFF_DIR)/stepper.txt $(SIGNOFF_DIR)/run.log $(SIGNOFF_DIR)/reset.log
	@sed 's|\$$ROOT|$(CURDIR)|g' benches/inc/stepper.inc > $(SIGNOFF_DIR)/stepper.inc
	@{ echo "* stepper bench (benches/stepper.sp)"; echo ".include $(SIGNOFF_HEADER)"; \
	  echo ".include $(CELLS)/spice/sg13g2_stdcell.spice"; \
	  sed -e 's|^\.include inc/stepper\.inc|.include stepper.inc|' -e 's|^\.include inc/|.include $(CURDIR)/benches/inc/|' \
	    benches/stepper.sp | tail -n +2; } > $(SIGNOFF_DIR)/run.sp
	@test -f "$(SPICE_USERINIT_DIR)/.spiceinit" || { echo "stepper-bench: no ngspice start-up file from signoff" >&2; exit 1; }
	@{ cat "$(SPICE_USERINIT_DIR)/.spiceinit"; echo "osdi $(CURDIR)/build/model/olegrayladder.osdi"; } > $(SIGNOFF_DIR)/.spiceinit
	@cd $(SIGNOFF_DIR) && SPICE_USERINIT_DIR=. ngspice -b run.sp > run.log 2>&1
	@vvp -n build/rtl/ogl_stepper_reset.vvp > $(SIGNOFF_DIR)/reset.log 2>&1
	@python3 measure/stepper.py $(SIGNOFF_DIR)
.PHONY: stepper-bench

# The stepper through the kit's stock OpenROAD flow, then OpenSTA at the slow and fast corners with
# the 5 % derate; prints route_violations, setup_slack_ns, hold_slack_ns (doc/flow.md)
flow:
	flow/run.sh
.PHONY: flow

# The Verilog-A model compiled by OpenVAF (model/olegrayladder.va; its rule is above)
model: build/model/olegrayladder.osdi

# The model's records (outside CI; doc/records.md): a long seeded code sequence through the stepper
# and the model, and DNL/INL over 1000 model samples with the linearity runs' weight spread.
# MODEL_CONFIG names the configuration that holds the model bench; SEED the sequence's seed.
MODEL_CONFIG ?= signoff/olegrayladder.toml
SEED ?= 7
records: venv rtl
	bash model/records.sh $(MODEL_CONFIG) $(SEED)
.PHONY: model records

# output noise of bias and buffer, an estimate from .noise (outside CI; the datasheet's noise lines)
noise: venv
	signoff sim benches/studies.toml noise --samples 0 -j 1

# the datasheet's table and curves from the last sign-off run's records (RUN names that run)
RUN ?= the last sign-off run in build/signoff
datasheet: venv
	$(PY) measure/datasheet_table.py build/signoff/olegrayladder/spec "$(RUN)" doc/datasheet.md
	$(PY) measure/plot_datasheet.py build/signoff/olegrayladder/spec doc "$(RUN)"
.PHONY: noise datasheet
