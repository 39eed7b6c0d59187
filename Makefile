PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/niaquad.toml

include mk/rtl.mk
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist rtl sim test clean

all: netlist rtl

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }

# one bench at one corner while designing: make bench-cccdta CORNER=ss
bench-%: netlist rtl
	signoff sim $(CONFIG) $* --corner $(CORNER)

clean:
	rm -rf build
