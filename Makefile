PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/niaquad.toml

include mk/rtl.mk
include mk/flow.mk
include mk/layout.mk
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/niaquad_core.spice

.PHONY: all deps netlist rtl model sim test unit-test signoff pending sweep-tuning spectrum-model plot-wakeup crossings crossings-macro rewake clean

all: netlist rtl model synth flow

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }

# the drawn core with its section cells, the reference for LVS
build/netlist/niaquad_core.spice: spice/niaquad_core.spice build/netlist/cccdta.spice build/netlist/transres.spice
	cat $^ > $@

# the oscillator's Verilog-A model
model: build/model/niaquad.osdi

build/model/niaquad.osdi: model/niaquad.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# unit tests of the project's own measurements and logic
unit-test:
	tclsh tests/oscmeas_test.tcl
	tclsh tests/modelfit_test.tcl
	tclsh tests/seqcheck_test.tcl
	tclsh tests/seqreports_test.tcl
	tclsh tests/seq_spice_test.tcl
	$(MAKE) -s test-seq

# the sign-off tool, whole, on each configuration; only SIGNOFF PASS is signed off.
# The configurations run side by side, each into its own log, printed when both are done.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlist rtl layout model synth flow
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); signoff run $$config > build/logs/$$name.log 2>&1; status=$$?; \
	    echo "$$name: $$(( $$(date +%s) - start )) s wall" >> build/logs/$$name.log; \
	    echo $$status > build/logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit-test signoff pending

# packages the plots need, installed on a fresh machine as CI does
deps:
	@command -v gnuplot > /dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox > /dev/null; }
	@command -v gnuplot > /dev/null || { echo "gnuplot could not be installed"; exit 1; }

# the macro at tt: figures and a picture of the four outputs
SPECTRUM_RUN := build/signoff/niaquad.sim.spectrum/spec/spectrum/$(CORNER)

sim: deps netlist rtl layout
	signoff sim $(CONFIG) spectrum --corner $(CORNER)
	@mkdir -p build/plots
	gnuplot -e "data='$(SPECTRUM_RUN)/spectrum.txt'; out='build/plots/outputs_$(CORNER).png'" tools/outputs.gp
	@echo "picture: build/plots/outputs_$(CORNER).png"

# sweeps: the model's tuning curve with the transistors' points, and the model's 200-cycle spectrum.
# SIM_OPTIONS=--schematic runs them on the schematic core while the drawn core lags the cells.
SIM_OPTIONS ?=
SWEEP_RUN := build/signoff/niaquad.sim.sweep/spec/sweep/$(CORNER)
MODEL_SWEEP_RUN := build/signoff/niaquad.sim.model_sweep/spec/model_sweep/$(CORNER)
MODEL_SPECTRUM_RUN := build/signoff/niaquad.sim.model_spectrum/spec/model_spectrum/$(CORNER)

sweep-tuning: deps netlist rtl layout model
	signoff sim $(CONFIG) model_sweep --corner $(CORNER) $(SIM_OPTIONS)
	signoff sim $(CONFIG) sweep --corner $(CORNER) $(SIM_OPTIONS)
	@mkdir -p build/plots
	gnuplot -e "model='$(MODEL_SWEEP_RUN)/model_sweep.csv'; data='$(SWEEP_RUN)/sweep.csv'; \
	  out='build/plots/tuning_$(CORNER).png'" tools/tuning.gp
	@echo "tuning curve: $(MODEL_SWEEP_RUN)/model_sweep.csv, $(SWEEP_RUN)/sweep.csv, build/plots/tuning_$(CORNER).png"

spectrum-model: deps netlist rtl layout model
	signoff sim $(CONFIG) model_spectrum --corner $(CORNER) $(SIM_OPTIONS)
	@mkdir -p build/plots
	gnuplot -e "data='$(MODEL_SPECTRUM_RUN)/model_spectrum.csv'; out='build/plots/spectrum_model_$(CORNER).png'" \
	  tools/spectrum.gp
	@echo "spectrum: $(MODEL_SPECTRUM_RUN)/model_spectrum.csv, build/plots/spectrum_model_$(CORNER).png"

# the wake-up from power-down at one corner, drawn. signoff sim exits non-zero while a row of the bench
# is open (wake_peak), so its status is not the target's; a run that wrote no record fails at gnuplot,
# because signoff empties the run folder before each run.
WAKEUP_RUN := build/signoff/niaquad.sim.wakeup/spec/wakeup/$(CORNER)

plot-wakeup: deps netlist rtl layout
	-signoff sim $(CONFIG) wakeup --corner $(CORNER)
	@test -s $(WAKEUP_RUN)/wakeup.txt || { echo "no wake-up record in $(WAKEUP_RUN)"; exit 1; }
	@mkdir -p build/plots
	gnuplot -e "data='$(WAKEUP_RUN)/wakeup.txt'; out='build/plots/wakeup_$(CORNER).png'" tools/wakeup.gp
	@echo "picture: build/plots/wakeup_$(CORNER).png"

# one bench at one corner while designing: make bench-cccdta CORNER=ss
bench-%: netlist rtl layout
	signoff sim $(CONFIG) $* --corner $(CORNER)

clean:
	rm -rf build

# benches at the crossings of the specification's ranges, outside CI:
# $(call run_crossings,CONFIG,BENCHES,CORNERS,OUTPUT)
define run_crossings
	@mkdir -p build
	@: > $(4)
	@for bench in $(2); do for corner in $(3); do \
	  out=$$(signoff sim $(1) $$bench --corner $$corner 2>&1) \
	    || out="$$out\n$$bench $$corner: run failed"; \
	  printf '%b\n' "$$out" | grep -v '^Not a sign-off' >> $(4); \
	done; done
	@cat $(4)
endef

# block benches at the crossings of the supply, temperature and passive ranges
CROSSINGS := ss_high_vdd ff_low_vdd tt_low_vdd_hot ff_passives_high ss_passives_low
CROSSING_BENCHES := section cccdta transres biastree peakdet agc wincomp pdctl

crossings: netlist rtl
	$(call run_crossings,mk/crossings.toml,$(CROSSING_BENCHES),$(CROSSINGS),build/crossings.txt)

# the macro's spectrum and wake-up at the supply and temperature crossings
MACRO_CROSSINGS := ss_high_vdd ff_low_vdd tt_low_vdd_hot

crossings-macro: netlist rtl layout
	$(call run_crossings,mk/macro_crossings.toml,spectrum wakeup,$(MACRO_CROSSINGS),build/crossings_macro.txt)

# a wake-up that follows a 2 us power-down against the cold one before it, at tt, outside CI
rewake: netlist rtl layout
	signoff sim mk/rewake.toml rewake --corner tt
