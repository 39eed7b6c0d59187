powerdown: supply and bias-pin current with PD high after a run, sequencer as standard cells
* The co-simulated sequencer draws no current in ngspice, so this bench takes the synthesised netlist on
* the PDK's standard-cell SPICE models (make synth), with the clock running at 10 MHz through power-down.
.include ../build/synth/niaquad_seq.spice
.include ../spice/niaquad_cells.spice
.param ib1=16u ib2=10u tclk=100n tpd=200n tpdoff=30u
.include host.spice

.control
save i(vdd) i(vib1) i(vib2) i(v.xdut.xseq.vcells) v(xdut.run)
tran 5n 60u 0 10n
let isup = -i(vdd) + i(vib1) + i(vib2)
let icells = -i(v.xdut.xseq.vcells)
meas tran idd_a avg isup from=45u to=60u
meas tran cells_a avg icells from=45u to=60u
meas tran run_v max v(xdut.run) from=20u to=29u
let idd_ua = idd_a*1e6
let cells_idd_ua = cells_a*1e6
print idd_ua cells_idd_ua run_v
.endc
.end
