powerdown: supply and bias-pin current with PD high, the sequencer as standard cells
* The co-simulated sequencer draws no current in ngspice, so this bench takes the sequencer's synthesised
* netlist on the PDK's standard-cell SPICE models. The synthesis step that writes it is not built yet, and
* the deck fails until it is.
.include ../build/synth/niaquad_seq.spice
.include pdanalog.spice
