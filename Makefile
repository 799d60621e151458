# snipe-tally build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = integrator1 integrator2 comparator bias clock_driver clock_driver_lock phase_hold
NETLISTS = $(CELLS:%=build/netlist/%.spice)
SCHEMATICS = $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all netlist cosim test convert clean layout picture extract area plots

all: netlist cosim

# Netlist every leaf cell
netlist: $(NETLISTS)

# Keep each netlister in memory undo mode, so that parallel runs do not collide
build/netlist/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

clean:
	rm -rf build

# Sequencer for d_cosim, built with Verilator through ngspice's vlnggen
COSIM = build/cosim/sequencer_cosim.so

cosim: $(COSIM)

$(COSIM): rtl/sequencer.sv rtl/scaler.sv rtl/sequencer_cosim.v
	@rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/sequencer.sv build/cosim/sequencer.v
	cp rtl/scaler.sv build/cosim/scaler.v
	cp rtl/sequencer_cosim.v build/cosim/sequencer_cosim.v
	cd build/cosim && ngspice vlnggen -- -j 8 --top-module sequencer_cosim sequencer_cosim.v sequencer.v scaler.v > vlnggen.log 2>&1
	@test -f $@ || { echo "vlnggen built no $@; see build/cosim/vlnggen.log"; exit 1; }

# Tests of the project's own code
test: cosim netlist extract
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# One conversion at the typical corner
convert: all layout
	signoff sim signoff/snipe_tally.toml convert --corner tt --samples 0 --at temp=27 --at vdd=1.2 --at vddd=1.2 --at idle_us=0 --at vin_vr=0.5

# Shortest bench of every block at the crossed corners, outside CI
.PHONY: crossings
crossings: all layout
	$(PYTHON) benches/crossings.py --jobs 3

# Drawn integrator1, from the kit's PCells
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUT_GDS = build/layout/integrator1.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): $(wildcard layout/*.py)
	@mkdir -p build/layout
	$(KLAYOUT) -r layout/integrator1.py -rd out=$@

# Picture of the drawn cell for the datasheet
picture: doc/integrator1_layout.png

doc/integrator1_layout.png: $(LAYOUT_GDS) layout/render.py
	$(KLAYOUT) -r layout/render.py -rd gds=$(LAYOUT_GDS) -rd png=$@

# Extracted integrator1, for the tests that read it
EXTRACTED = build/extracted/integrator1.spice

extract: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT_GDS) build/netlist/integrator1.spice
	signoff extract signoff/integrator1.toml integrator1
	@grep -q '^\.subckt integrator1\b' $@ || { echo "no extracted integrator1 in $@"; exit 1; }

# Area of every analog block, integrator1 as drawn and the others scaled from their devices
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

area: netlist $(LAYOUT_GDS)
	$(KLAYOUT_PYTHON) benches/area.py --gds $(LAYOUT_GDS)

# Datasheet plots, from their own runs at the typical corner, with matplotlib from PyPI in a venv
PLOTS_VENV = build/plots/venv

plots: all $(LAYOUT_GDS) picture
	@test -x $(PLOTS_VENV)/bin/python || $(PYTHON) -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/python -m pip install --quiet matplotlib
	$(PLOTS_VENV)/bin/python benches/plots.py
