# spancal reference build
PYTHON ?= python3
CELLS := ref_core ref_opamp ref_trimdac ref_startup ref_hold ref_comparator
XSCHEM_FLAGS := -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists logic layout model sim test unit signoff mismatch-long model-calibration clean

all: netlists logic layout model

netlists: $(CELLS:%=build/xschem/%.spice)

# ref_core holds the op-amp
build/xschem/ref_core.spice: xschem/ref_opamp.sch xschem/ref_opamp.sym

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem --rcfile xschemrc $(XSCHEM_FLAGS) -o ../build/xschem -N $*.spice $*.sch
	@test -s $@ || { echo "netlist $@ is empty"; exit 1; }

# drawn core, from its Magic script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ref_core.gds

build/layout/ref_core.gds: layout/ref_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ref_core.tcl > build/layout/ref_core.log 2>&1 || { tail -20 build/layout/ref_core.log; exit 1; }
	@test -s $@ || { echo "layout $@ was not written"; tail -20 build/layout/ref_core.log; exit 1; }

# VREF model for ngspice
model: build/model/ref_model.osdi

build/model/ref_model.osdi: model/ref_model.va
	@mkdir -p build/model
	openvaf $< -o $@

# Icarus image of the calibration logic for d_cosim, which loads ivlng.vpi and
# libvvp.so from ngspice's own library folder
logic: build/rtl/ref_cal_cosim.vvp

build/rtl/ref_cal_cosim.vvp: rtl/ref_cal.sv rtl/ref_cal_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s ref_cal_cosim -o $@ $^

# main job: one typical power-up with calibration
CALIBRATE_RUN := build/signoff/spancal_ref.sim.calibrate/spec/calibrate/tt

sim: all build/.requirements
	signoff sim signoff/spancal_ref.toml calibrate --corner tt
	$(PYTHON) tools/plot_calibrate.py $(CALIBRATE_RUN)/calibrate.txt build/calibrate_tt.png

# Python packages that the measurements and plots import
build/.requirements: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# what CI runs
test: all unit signoff

unit: build/.requirements
	$(PYTHON) -m unittest discover -s tests -v

# Each configuration is run whole, after the pending list, so that the verdict
# is the last line. SIGNOFF OPEN and PASS exit 0, FAIL and ERROR do not.
signoff: all build/.requirements
	@echo "signoff/pending:"
	@cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# 200 mismatch samples at typical, outside CI
MISMATCH_SAMPLES ?= 200
JOBS ?= 3

mismatch-long: all build/.requirements
	signoff sim signoff/spancal_ref.toml mismatch --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch_long | tee build/mismatch_long.log
	$(PYTHON) tools/mismatch_summary.py build/mismatch_long/spec/mismatch --samples $(MISMATCH_SAMPLES) | tee build/mismatch_long.md

clean:
	rm -rf build

# calibration on the model over seeded offsets, outside CI
CALIBRATION_SAMPLES ?= 1000
MODEL_FIT_RUN := build/model_calibration_fit/spec/model/tt

model-calibration: all build/.requirements
	signoff sim signoff/spancal_ref.toml model --corner tt --out build/model_calibration_fit
	$(PYTHON) records/model_calibration.py --samples $(CALIBRATION_SAMPLES) --jobs $(JOBS) --fit-log $(MODEL_FIT_RUN)/command.log --out build/model_calibration | tee build/model_calibration.log
