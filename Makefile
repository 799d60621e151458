# snipe-tally build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

PYTHON ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS = integrator1 integrator2 comparator bias clock_driver
NETLISTS = $(CELLS:%=build/netlist/%.spice)
SCHEMATICS = $(wildcard xschem/*.sch xschem/*.sym)

.PHONY: all netlist clean

all: netlist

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
