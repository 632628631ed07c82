# kappa-sense build: schematic netlists, the sequencer's cosim library, layout
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SIGNOFF ?= signoff
HOME ?= /tmp

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: all netlists cosim cells layout picture sequencer-picture test logic reset flow model-sweep plots checkerboard crossings offset-table clean

all: netlists cosim cells layout

# SCHEMATICS
netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile xschemrc \
	    -o $(CURDIR)/build/xschem $*.sch >/dev/null
	@test -s $@

# COSIM LIBRARY
# vlnggen names the library after its first *.v argument and builds in the
# current folder, so the wrapper is copied under a .v name into build/cosim.
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
COSIM := build/cosim/sequencer_cosim.so

CLOCK := build/cosim/sequencer_clock.txt

cosim: $(COSIM) $(CLOCK)

# The macro benches take the sequencer's 500 MHz clock from this event list (d_source), rising on even ns.
$(CLOCK): Makefile
	@mkdir -p build/cosim
	awk 'BEGIN { print "0 1s"; for (n = 1; n <= 4000; n++) printf "%de-9 %ds\n", n, (n + 1) % 2 }' > $@

$(COSIM): $(RTL)
	@mkdir -p build/cosim
	rm -rf build/cosim/sequencer_cosim_obj_dir build/cosim/sequencer_cosim.v $@
	cp rtl/sequencer_cosim.sv build/cosim/sequencer_cosim.v
	cd build/cosim && ngspice $(VLNGGEN) sequencer_cosim.v $(CURDIR)/rtl/sequencer.sv </dev/null
	@test -s $@
	@grep -o 'wl_out\|switch_out\|strip_out\|control_out' build/cosim/sequencer_cosim_obj_dir/outputs.h | tr '\n' ' ' \
	    | grep -qx 'control_out wl_out strip_out switch_out ' || { rm -f $@; echo "cosim: unexpected output order" >&2; exit 1; }

# ROUTED SEQUENCER IN CELLS
# The power bench runs the sequencer as the kit's standard cells on transistors, from the flow's
# routed netlist with its clock tree and the routed capacitance of every net. Each output also takes
# 2.7 fF of wire to the macro, the flow's 5 fF output load less one sg13g2_buf_1 input.
CELL_LIBRARY := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CELLS_FLOW := build/cells/flow/results/ihp-sg13g2/sequencer/base
SEQUENCER_CELLS := build/cells/sequencer_cells.spice

cells: $(SEQUENCER_CELLS)

$(SEQUENCER_CELLS): rtl/sequencer.sv $(wildcard flow/*)
	@mkdir -p build/cells
	SIGNOFF_DIR=build/cells/flow bash flow/run.sh > build/cells/flow_figures.txt
	$(PYTHON) flow/spice_netlist.py $(CELLS_FLOW)/6_final.v $(CELLS_FLOW)/6_final.spef $(CELL_LIBRARY) $@ \
	    --output-wire 2.7e-15

# LAYOUT
KLAYOUT ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout
STRIP_GDS := build/layout/sense_strip.gds

layout: $(STRIP_GDS)

$(STRIP_GDS): layout/sense_strip.py
	@mkdir -p build/layout
	rm -f $@
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/sense_strip.py
	@test -s $@

picture: doc/sense_strip.png

doc/sense_strip.png: $(STRIP_GDS) layout/picture.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/picture.py

# The flow draws the routed clock nets of the sequencer into its reports.
sequencer-picture: $(SEQUENCER_CELLS)
	cp build/cells/flow/reports/ihp-sg13g2/sequencer/base/final_clocks.webp.png doc/sequencer_clock_tree.png

# TESTS
test: all
	$(PYTHON) -m pip install -q -r tests/requirements.txt
	$(PYTHON) -m pytest -q tests

# SEQUENCER BENCHES
# Icarus runs of the RTL with the behavioural array, printing the figures that signoff judges
logic reset:
	bash tb/run.sh $@

# The sequencer through the kit's stock OpenROAD flow, timed at the slow and fast libraries
flow:
	bash flow/run.sh

# MAIN JOB
checkerboard: all
	$(SIGNOFF) sim signoff/kappa.toml checkerboard --corner tt

# CROSSINGS
# Each block's shortest bench at the crossings of the supply, temperature and passive ranges, outside CI.
# The configuration lives in crossings/, so the sign-off of signoff/ never runs it.
CROSSING_CORNERS := ss_cold_high,ff_hot_low,ss_fast_passives,ff_slow_passives
CROSSING_BENCHES := access sensitivity retention startup

crossings: all
	@mkdir -p build/crossings
	$(SIGNOFF) sim crossings/kappa.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
	    -j 4 --out build/crossings/signoff | tee build/crossings/crossings.log

# MODEL SWEEP
# Failure probability and bitline signal over supply and temperature at tt, outside CI.
model-sweep: all
	$(PYTHON) -m pip install -q -r tests/requirements.txt
	$(PYTHON) model/sweep.py

# DATASHEET PLOTS
# From a signoff run folder, by default the one that .ci/run leaves.
RUN ?= build/signoff/kappa

plots:
	$(PYTHON) -m pip install -q -r tests/requirements.txt
	$(PYTHON) doc/plots.py $(RUN) $(if $(NAME),--name "$(NAME)")

# OFFSET CONTRIBUTORS
# Mismatch on one device group at a time, outside sign-off; the copies and runs stay under build/.
offset-table: all
	$(PYTHON) benches/offset_table.py --samples 20 --jobs 3

clean:
	rm -rf build
