CELLS := ctrl_buffer cell_1t1c bl_equalize sense_amp column_switch column_decoder write_driver row_decoder wl_driver wl_boost vhalf_gen
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/mobdram.toml
BREAKDOWN := benches/breakdown.toml
ENERGY_CORNER := tt

SLICE_LEAVES := cell_1t1c bl_equalize sense_amp column_switch
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim plots netlist layout picture pattern readamp test signoff clean energy-breakdown breakdown-sim breakdown-reference crossings crossing-runs

all: netlist layout cosim

netlist: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/xschem/$*.log; rm -f $@; exit 1; }

# the slice's SPICE with its leaves, for LVS and the slice benches
build/netlist/column_slice.spice: netlist/column_slice.spice $(SLICE_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build/netlist
	cat $^ >$@

layout: build/layout/column_slice.gds build/netlist/column_slice.spice

build/layout/column_slice.gds: layout/column_slice.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/column_slice.log 2>&1 </dev/null
	@grep -q '^column_slice: ' build/layout/column_slice.log || { echo "magic did not finish the slice"; tail -20 build/layout/column_slice.log; rm -f $@; exit 1; }

# the slice's picture in doc/, redrawn by hand after a layout change
picture: build/layout/column_slice.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/column_slice.png

# CO-SIMULATION
# One compiled sequencer and host a bench, each with its own request stream; d_cosim takes the .vvp
# and the host the stream by absolute path, since every run has a folder of its own.
CO_SIMULATED := access wake restore powerdown energy pattern_checkerboard pattern_inverse
SEQUENCER := rtl/mobdram_seq.sv tb/mobdram_host.sv tb/mobdram_cosim.sv
cosim: $(CO_SIMULATED:%=build/cosim/%.vvp) build/cosim/clock.spice

$(CO_SIMULATED:%=build/cosim/%.hex) build/cosim/clock.spice &: mobdram/requests.py mobdram/stimulus.py
	python3 -m mobdram.requests build/cosim

build/cosim/%.vvp: build/cosim/%.hex $(SEQUENCER) rtl/mobdram_timing.svh
	iverilog -g2012 -I rtl -P 'mobdram_cosim.STREAM="$(abspath build/cosim/$*.hex)"' -o $@ $(SEQUENCER)

rtl/mobdram_timing.svh: mobdram/timing.py
	python3 -m mobdram.timing $@

netlist/mobdram.spice: netlist/gen_mobdram.py
	python3 netlist/gen_mobdram.py

pattern: all
	signoff sim $(CONFIG) pattern --corner tt

# ENERGY BREAKDOWN
# make -j2 energy-breakdown runs the metered copy and the energy bench side by side
energy-breakdown: breakdown-sim breakdown-reference
	python3 -m mobdram.breakdown report --corner $(ENERGY_CORNER) \
		--folder build/signoff/breakdown.sim.breakdown/spec/breakdown/$(ENERGY_CORNER) \
		--energy build/signoff/breakdown.sim.reference/spec/reference/$(ENERGY_CORNER)

breakdown-sim: netlist cosim netlist/mobdram.spice
	python3 -m mobdram.breakdown deck
	signoff sim $(BREAKDOWN) breakdown --corner $(ENERGY_CORNER)

breakdown-reference: netlist cosim
	signoff sim $(BREAKDOWN) reference --corner $(ENERGY_CORNER)

signoff: all
	signoff run $(CONFIG)

# READ AMPLIFIER OFFSET
# 30 mismatch samples of one bit's read amplifier at each corner, outside CI
readamp: netlist
	signoff sim benches/readamp.toml readamp

# CORNER CROSSINGS
# One nominal run of each block bench at the crossings of the specification's ranges, outside CI.
# Each run is held at its crossing's temperature and supplies, so a row's own conditions do not move it.
CROSSINGS := benches/crossings.toml
EDGES := ss_cold ss_cold_vpp_high ss_cold_vdd_high ss_cold_both_high ff_hot_low_supply ff_hot_high_passives ss_cold_low_passives
BLOCK_BENCHES := wordline vhalf offset
MACRO_BENCHES := restore access powerdown wake
CROSSING_RUNS := $(foreach bench,$(BLOCK_BENCHES),$(foreach corner,$(EDGES) sf_hot_high_supply fs_cold_restore,$(bench).$(corner))) \
	$(foreach bench,$(MACRO_BENCHES),$(EDGES:%=$(bench).%)) restore.fs_cold_restore split.sf_hot_high_supply access.sf_cold

# The runs always start afresh, and the inner make holds them to two ngspice processes.
crossings: all
	rm -rf build/crossings
	$(MAKE) -j2 crossing-runs
	python3 -m mobdram.crossings table $(CROSSINGS) $(CROSSING_RUNS:%=build/crossings/%.log) >build/crossings/table.md; \
		status=$$?; cat build/crossings/table.md; exit $$status

crossing-runs: $(CROSSING_RUNS:%=build/crossings/%.log)

build/crossings/%.log:
	@mkdir -p build/crossings
	pins=$$(python3 -m mobdram.crossings pins $(CROSSINGS) $(subst ., ,$*)) || exit 1; \
	signoff sim $(CROSSINGS) $(firstword $(subst ., ,$*)) --corner $(lastword $(subst ., ,$*)) $$pins \
		--samples 0 -j 1 --out build/crossings/$* >build/crossings/$*.part 2>&1; \
	echo "signoff exited $$?" >>build/crossings/$*.part
	mv build/crossings/$*.part $@

# RETENTION FROM THE MODEL
# The model bench at tt, then its bit failures of 256 cells against hold time at 27 and 70 C, outside
# CI. failures-csv also writes the splits and failures, with the slice's transistor points, for the
# datasheet.
MODEL_RUN := build/model/run
MODEL_FOLDER := $(MODEL_RUN)/spec/model/tt
.PHONY: failures failures-csv model-run

failures: model-run
	python3 -m mobdram.model $(MODEL_FOLDER)/model.json

failures-csv: model-run
	python3 -m mobdram.model $(MODEL_FOLDER)/model.json --compare $(MODEL_FOLDER)/compare.json \
		--csv build/model/failures.csv

model-run: netlist layout
	signoff sim $(CONFIG) model --corner tt -j 2 --out $(MODEL_RUN)

# SEQUENCER
# rtl types the timing table out into rtl/mobdram_timing.svh, compiles the sequencer and its benches,
# and synthesises it in Yosys with no latch; seq runs its self-checking bench and its reset test;
# flow runs its OpenROAD flow in build/flow and prints its figures.
.PHONY: rtl seq flow
SEQ_BENCH := tb/tb_seq.sv tb/mobdram_model.sv rtl/mobdram_seq.sv
SEQ_SYNTH := read_slang -I rtl rtl/mobdram_seq.sv --top mobdram_seq; synth -flatten -top mobdram_seq; check -assert; select -assert-none t:$$_DLATCH*; stat
rtl:
	python3 -m mobdram.timing rtl/mobdram_timing.svh
	@mkdir -p build/seq
	iverilog -g2012 -Wall -I rtl -s tb_seq -o build/seq/tb_seq.vvp $(SEQ_BENCH)
	iverilog -g2012 -Wall -I rtl -s tb_reset -o build/seq/tb_reset.vvp tb/tb_reset.sv rtl/mobdram_seq.sv
	yosys -q -l build/seq/yosys.log -p '$(SEQ_SYNTH)'

seq:
	python3 -m mobdram.logic seq --check --out build/seq
	python3 -m mobdram.logic reset --check --out build/seq

flow:
	sh flow/run.sh

test: netlist
	python3 -m pytest -q tests

clean:
	rm -rf build

# DATASHEET CURVES
# From the run folders of a whole sign-off run (RUN names it in each title), outside CI.
SIGNOFF_RUN := build/signoff/mobdram/spec
plots: failures-csv
	python3 -m pip install --quiet matplotlib
	python3 -m mobdram.plots --run "$(RUN)" --access $(SIGNOFF_RUN)/access/ss_cold_temp_0 \
		--wake $(SIGNOFF_RUN)/wake/ss_cold --retention build/model/failures.csv
