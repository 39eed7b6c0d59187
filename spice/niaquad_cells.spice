* niaquad with the sequencer as the kit's standard cells, for the power-down current
* The deck includes the generated cell netlist (build/synth/niaquad_seq.spice) beside this file.

.subckt niaquad VDD VSS IB1 IB2 PD CLK OUT0 OUT90 OUT180 OUT270 READY AMP_OK
.include niaquad_blocks.spice

* wake-up sequencer, synthesised
xseq VDD VSS CLK PD amp_ok_int bias_en run ready_seq niaquad_seq_cells
.ends
