CELLS := ctrl_buffer cell_1t1c bl_equalize sense_amp column_switch write_driver row_decoder wl_driver wl_boost vhalf_gen
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/mobdram.toml

STIMULI := pattern access wake restore powerdown energy split

.PHONY: all netlist stimuli pattern test signoff clean

all: netlist stimuli

netlist: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/xschem/$*.log; rm -f $@; exit 1; }

stimuli: $(STIMULI:%=build/stimulus/%.spice)

$(STIMULI:%=build/stimulus/%.spice) &: mobdram/stimulus.py
	python3 -m mobdram.stimulus build/stimulus

netlist/mobdram.spice: netlist/gen_mobdram.py
	python3 netlist/gen_mobdram.py

pattern: netlist stimuli
	signoff sim $(CONFIG) pattern --corner tt

signoff: netlist stimuli
	signoff run $(CONFIG)

test: netlist
	python3 -m pytest -q tests

clean:
	rm -rf build
