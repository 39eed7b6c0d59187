* niaquad: four-phase current-mode sine oscillator macro

.include niaquad_seq.spice

.subckt niaquad VDD VSS IB1 IB2 PD CLK OUT0 OUT90 OUT180 OUT270 READY AMP_OK
.include niaquad_blocks.spice

* wake-up sequencer, co-simulated
xseq VDD VSS CLK PD amp_ok_int bias_en run ready_seq niaquad_seq_link
.ends
