# spancal reference build
PYTHON ?= python3

# a record piped into tee must still fail when its command does
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CELLS := ref_core ref_opamp ref_trimdac ref_startup ref_hold ref_comparator
XSCHEM_FLAGS := -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists logic layout model sim test unit signoff mismatch-long drift-record shares model-calibration transient-calibration clean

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

# The motion rows of the calibrate bench are pending (signoff/pending), so
# signoff sim exits non-zero on a power-up that did simulate. A calibrate run
# counts when its values hold VREF at tt, and the plot checks the waveforms.
PRINTED_VREF := grep -q '^vref_typical,tt,[0-9]'

sim: all build/.requirements
	signoff sim signoff/spancal_ref.toml calibrate --corner tt || true
	@$(PRINTED_VREF) $(CALIBRATE_RUN)/../../values.csv || { echo "the calibrate run printed no VREF at tt"; exit 1; }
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

# Each configuration is run whole, after the pending list, with the main one
# last, so that its verdict is the last line. Files that others include
# (*.limits.toml, *.views.toml) are not configurations of their own.
# SIGNOFF OPEN and PASS exit 0, FAIL and ERROR do not.
MAIN_CONFIG := signoff/spancal_ref.toml
CONFIGS := $(filter-out %.limits.toml %.views.toml $(MAIN_CONFIG),$(wildcard signoff/*.toml)) $(MAIN_CONFIG)

signoff: all build/.requirements
	@echo "signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# 200 mismatch samples at typical, outside CI
MISMATCH_SAMPLES ?= 200
JOBS ?= 3

mismatch-long: all build/.requirements
	signoff sim signoff/spancal_ref.toml mismatch --corner tt --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch_long | tee build/mismatch_long.log
	$(PYTHON) tools/mismatch_summary.py build/mismatch_long/spec/mismatch --samples $(MISMATCH_SAMPLES) | tee build/mismatch_long.md

# drift over 30 mismatch samples at typical, each die at its own code, outside CI
DRIFT_SAMPLES ?= 30

drift-record: all build/.requirements
	signoff sim records/drift.toml drift_states --corner tt --samples $(DRIFT_SAMPLES) -j $(JOBS) --out build/drift_record | tee build/drift_record.log
	$(PYTHON) tools/drift_summary.py build/drift_record/spec/drift_states --samples $(DRIFT_SAMPLES) --states | tee build/drift_record.md

# each device group's share of drift and level, outside CI
shares: all build/.requirements
	signoff sim records/shares.toml shares --corner tt --out build/shares | tee build/shares.log

clean:
	rm -rf build

# calibration on the model over seeded offsets, outside CI
CALIBRATION_SAMPLES ?= 1000
MODEL_FIT_RUN := build/model_calibration_fit/spec/model/tt

model-calibration: all build/.requirements
	signoff sim signoff/spancal_ref.toml model --corner tt --out build/model_calibration_fit
	$(PYTHON) records/model_calibration.py --samples $(CALIBRATION_SAMPLES) --jobs $(JOBS) --fit-log $(MODEL_FIT_RUN)/command.log --out build/model_calibration | tee build/model_calibration.log

# transient calibration of mismatch samples against their DC search, outside CI
TRANSIENT_SAMPLES ?= 5
TRANSIENT_RUN := build/transient_calibration

transient-calibration: all build/.requirements
	signoff sim records/transient_calibration.toml transient --corner tt --samples $(TRANSIENT_SAMPLES) -j 2 --out $(TRANSIENT_RUN) | tee $(TRANSIENT_RUN).log
	$(PYTHON) records/transient_calibration.py --summary $(TRANSIENT_RUN)/spec/transient --samples $(TRANSIENT_SAMPLES) | tee $(TRANSIENT_RUN).md

# datasheet plots, remade from recorded runs into build/plots
PLOTS := build/plots
PLOT_RUNS := build/plot_runs
SIGNOFF_SIM := signoff sim signoff/spancal_ref.toml
CORE := build/layout/ref_core.gds $(CELLS:%=build/xschem/%.spice)
PLOT_COMMON := tools/plot_common.py build/.requirements

# The histogram reads the 200-sample record of mismatch-long, which takes
# hours, or with MISMATCH_PLOT=ci the 30 samples that CI runs.
MISMATCH_PLOT ?= long
ifeq ($(MISMATCH_PLOT),long)
MISMATCH_RECORD := build/mismatch_long.md
MISMATCH_FOLDER := build/mismatch_long/spec/mismatch
MISMATCH_COUNT := $(MISMATCH_SAMPLES)
MISMATCH_TITLE := make mismatch-long
else
MISMATCH_RECORD := $(PLOT_RUNS)/mismatch_ci/spec/values.csv
MISMATCH_FOLDER := $(PLOT_RUNS)/mismatch_ci/spec/mismatch
MISMATCH_COUNT := 30
MISMATCH_TITLE := signoff sim mismatch (CI run)
endif

.PHONY: plots

plots: $(PLOTS)/calibrate_tt.png $(PLOTS)/tempco_curvature.png $(PLOTS)/psrr.png $(PLOTS)/noise.png \
	$(PLOTS)/mismatch.png

# recorded runs
# a calibrate run counts as for make sim
$(PLOT_RUNS)/calibrate/spec/values.csv: benches/calibrate.sp benches/calibrate_post.py build/rtl/ref_cal_cosim.vvp $(CORE) build/.requirements
	$(SIGNOFF_SIM) calibrate --corner tt -j 1 --out $(PLOT_RUNS)/calibrate || true
	@$(PRINTED_VREF) $@ || { echo "the calibrate run printed no VREF at tt"; rm -f $@; exit 1; }

$(PLOT_RUNS)/psrr/spec/values.csv: benches/psrr.sp $(CORE)
	$(SIGNOFF_SIM) psrr --corner tt,ss_cold,ff_hot -j 1 --out $(PLOT_RUNS)/psrr || { rm -f $@; exit 1; }

$(PLOT_RUNS)/noise/spec/values.csv: benches/noise.sp benches/noise.py benches/dcsearch.py $(CORE) build/.requirements
	$(SIGNOFF_SIM) noise --corner tt,ff_hot -j 1 --out $(PLOT_RUNS)/noise || { rm -f $@; exit 1; }

build/curvature/tc.txt: records/run_curvature.sh tools/record_curvature.py benches/dcsearch.py $(CORE) build/.requirements
	bash records/run_curvature.sh || { rm -f $@; exit 1; }

$(PLOT_RUNS)/mismatch_ci/spec/values.csv: benches/dcsearch.py $(CORE) build/.requirements
	$(SIGNOFF_SIM) mismatch --corner tt --samples 30 -j 2 --out $(PLOT_RUNS)/mismatch_ci || { rm -f $@; exit 1; }

# The long record takes hours, so it is made only when it is missing.
build/mismatch_long.md: | $(CORE)
	$(MAKE) mismatch-long

# plots
$(PLOTS)/calibrate_tt.png: $(PLOT_RUNS)/calibrate/spec/values.csv tools/plot_calibrate.py build/.requirements
	$(PYTHON) tools/plot_calibrate.py $(PLOT_RUNS)/calibrate/spec/calibrate/tt/calibrate.txt $@

$(PLOTS)/tempco_curvature.png: build/curvature/tc.txt tools/plot_curvature.py $(PLOT_COMMON)
	$(PYTHON) tools/plot_curvature.py build/curvature $@

$(PLOTS)/psrr.png: $(PLOT_RUNS)/psrr/spec/values.csv tools/plot_psrr.py $(PLOT_COMMON)
	$(PYTHON) tools/plot_psrr.py $(PLOT_RUNS)/psrr/spec/psrr $@

$(PLOTS)/noise.png: $(PLOT_RUNS)/noise/spec/values.csv tools/plot_noise.py $(PLOT_COMMON)
	$(PYTHON) tools/plot_noise.py $(addprefix $(PLOT_RUNS)/noise/spec/noise/,tt_temp_27 tt_temp_100 ff_hot_temp_100) --png $@

$(PLOTS)/mismatch.png: $(MISMATCH_RECORD) tools/plot_mismatch.py tools/mismatch_summary.py $(PLOT_COMMON)
	$(PYTHON) tools/plot_mismatch.py $(MISMATCH_FOLDER) --samples $(MISMATCH_COUNT) --run "$(MISMATCH_TITLE)" --png $@
