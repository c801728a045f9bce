# spancal reference build
PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard design/*.net)))
XSCHEM_FLAGS := -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists logic clean

all: netlists logic

netlists: $(CELLS:%=build/xschem/%.spice)

# schematics from their device lists
xschem/%.sch: design/%.net tools/schgen.py
	$(PYTHON) tools/schgen.py $<

# ref_core holds the op-amp, so netlist the op-amp first
xschem/ref_core.sch: xschem/ref_opamp.sch

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem --rcfile xschemrc $(XSCHEM_FLAGS) -o ../build/xschem -N $*.spice $*.sch
	@test -s $@ || { echo "netlist $@ is empty"; exit 1; }

# Icarus image of the calibration logic for d_cosim, which loads ivlng.vpi and
# libvvp.so from ngspice's own library folder
logic: build/rtl/ref_cal_cosim.vvp

build/rtl/ref_cal_cosim.vvp: rtl/ref_cal.sv rtl/ref_cal_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s ref_cal_cosim -o $@ $^

clean:
	rm -rf build
