MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-drc layout-plot

layout: build/gds/niaquad_core.gds

# the script writes the .mag files into build/layout and the GDS into build/gds
build/gds/niaquad_core.gds: layout/niaquad_core.tcl
	@rm -rf build/layout && mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/niaquad_core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no GDS; see build/layout/magic.log"; exit 1; }

# magic's full rule deck on the drawn core, for use while drawing
layout-drc: layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/drc.tcl

# picture for the documents, committed
layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/gds/niaquad_core.gds -rd png=doc/plots/niaquad_core.png
