quadrature: four outputs at the 1 MHz IB1, amplitude and phase over the last 20 cycles, settling over the 20 before
.include ../spice/niaquad.spice
* IB1 that gives 1 MHz at tt on the extracted core (spectrum bench)
.param ib1=8.2u ib2=10u tclk=100n tpd=200n tpdoff=1
.include host.spice

.control
save i(vload0) i(vload90) i(vload180) i(vload270)
tran 2n 90u 0 10n
let i0 = i(vload0)
let i90 = i(vload90)
let i180 = i(vload180)
let i270 = i(vload270)
linearize i0 i90 i180 i270
set wr_singlescale
set wr_vecnames
wrdata quadrature.txt i0 i90 i180 i270
.endc
.end
