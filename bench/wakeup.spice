wakeup: power-down release to settled amplitude, sequencer co-simulated
.include ../spice/niaquad.spice
* IB1 that gives 1 MHz at tt on the extracted core (spectrum bench)
.param ib1=8.2u ib2=10u tclk=100n tpd=1u tpdoff=1
.include host.spice

.control
save i(vload0) i(vload90) i(vload180) i(vload270) v(pd) v(ready) v(vdd)
tran 2n 80u 0 10n
let vhalf = 0.5*v(vdd)[0]
meas tran t_ready_s when v(ready)=$&vhalf rise=1
let i0 = i(vload0)
let i90 = i(vload90)
let i180 = i(vload180)
let i270 = i(vload270)
let pd = v(pd)
let ready = v(ready)
linearize i0 i90 i180 i270 pd ready
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt i0 i90 i180 i270 pd ready
.endc
.end
