RTL_SOURCES := rtl/niaquad_seq.sv
COSIM_SOURCES := $(RTL_SOURCES) tools/niaquad_seq_cosim.sv

.PHONY: rtl test-seq

rtl: build/rtl/niaquad_seq.vvp

# image that d_cosim runs through ivlng
build/rtl/niaquad_seq.vvp: $(COSIM_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s niaquad_seq_cosim -o $@ $^

test-seq:
	tclsh tests/run_seq_tb.tcl
