FLOW_HOME ?= /opt/orfs/flow
SEQ_FLOW := $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
  WORK_HOME=$(CURDIR)/build/flow
SEQ_RESULTS := build/flow/results/sky130hd/niaquad_seq/base
SEQ_REPORTS := build/flow/reports/sky130hd/niaquad_seq/base
SEQ_FLOW_INPUTS := rtl/niaquad_seq.sv flow/config.mk flow/constraint.sdc flow/clock_gate.tcl \
  flow/niaquad_seq_clock_gate.v
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: synth flow

synth: build/synth/niaquad_seq.spice

flow: $(SEQ_REPORTS)/6_drc.lyrdb

# the flow's own synthesis, which the powerdown bench simulates on the kit's cell models
$(SEQ_RESULTS)/1_2_yosys.v: $(SEQ_FLOW_INPUTS)
	@mkdir -p build/flow
	@$(SEQ_FLOW) clean_synth > /dev/null 2>&1
	$(SEQ_FLOW) synth > build/flow/synth.log 2>&1 || { tail -20 build/flow/synth.log; exit 1; }

build/synth/niaquad_seq.spice: $(SEQ_RESULTS)/1_2_yosys.v tools/seq_spice.tcl
	tclsh tools/seq_spice.tcl $< $(CELL_SPICE) $@

# place, route and finish, then KLayout's DRC; the flow's own LVS fails as installed and is not run
$(SEQ_RESULTS)/6_final.odb: $(SEQ_RESULTS)/1_2_yosys.v
	$(SEQ_FLOW) finish > build/flow/finish.log 2>&1 || { tail -20 build/flow/finish.log; exit 1; }

$(SEQ_REPORTS)/6_drc.lyrdb: $(SEQ_RESULTS)/6_final.odb
	$(SEQ_FLOW) drc > build/flow/drc.log 2>&1 || { tail -20 build/flow/drc.log; exit 1; }
