* pdanalog: supply and bias-pin current with PD high after a run, sequencer co-simulated
.include ../spice/niaquad.spice
.param ib1=16u ib2=10u tclk=100n tpd=200n tpdoff=30u
.include host.spice

.control
save i(vdd) i(vib1) i(vib2)
tran 5n 60u 0 10n
let isup = -i(vdd) + i(vib1) + i(vib2)
meas tran idd_a avg isup from=45u to=60u
let idd_ua = idd_a*1e6
print idd_ua
.endc
.end
