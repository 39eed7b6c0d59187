MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-drc layout-plot

layout: build/gds/niaquad_core.gds build/extracted/niaquad_core.spice

# the script writes the .mag files into build/layout and the GDS into build/gds
build/gds/niaquad_core.gds: layout/niaquad_core.tcl
	@rm -rf build/layout && mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/niaquad_core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS; see build/layout/magic.log"; exit 1; }

# capacitance-only extraction with parallel devices merged and couplings under 1 fF left out,
# which the macro's benches simulate
build/extracted/niaquad_core.spice: build/gds/niaquad_core.gds layout/extract.tcl
	@mkdir -p build/extracted
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl > extract.log 2>&1 \
	  || { tail -20 extract.log; exit 1; }
	@grep -q '^.ends' $@ || { echo "magic wrote no extracted netlist; see build/layout/extract.log"; exit 1; }

# magic's full rule deck on the drawn core, for use while drawing
layout-drc: layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/drc.tcl

# picture for the documents, committed
layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/gds/niaquad_core.gds -rd png=doc/plots/niaquad_core.png
