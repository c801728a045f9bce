# spancal reference build
PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard design/*.net)))
XSCHEM_FLAGS := -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists clean

all: netlists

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

clean:
	rm -rf build
