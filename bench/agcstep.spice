agcstep: amplitude-loop response to a 5 percent step of the amplitude reference
.include ../spice/niaquad.spice
* IB1 that gives 1 MHz at tt on the extracted core (spectrum bench)
.param ib1=8.2u ib2=10u tclk=100n tpd=200n tpdoff=1
.include host.spice

* 5% step of the amplitude reference alone: 0.1 uA more in each of the detector's 2 uA reference strings.
* IREF itself also biases the trim sources, so a step there would move the loop gain as well.
istepp 0 xdut.xpk.rp11 pwl(0 0 60u 0 60.1u 0.1u)
istepm xdut.xpk.rm11 0 pwl(0 0 60u 0 60.1u 0.1u)

.control
save i(vload0) i(vload90) i(vload180) i(vload270)
tran 2n 110u 0 10n
let i0 = i(vload0)
let i90 = i(vload90)
let i180 = i(vload180)
let i270 = i(vload270)
linearize i0 i90 i180 i270
set wr_singlescale
set wr_vecnames
wrdata agcstep.txt i0 i90 i180 i270
.endc
.end
