agcstep: amplitude-loop response to a 5 percent step of the amplitude reference
.include ../spice/niaquad.spice
.param ib1=6u ib2=10u tclk=100n tpd=200n tpdoff=1
.include host.spice

* 5% step of the amplitude reference alone, injected at the detector's reference input
istep 0 xdut.iref pwl(0 0 60u 0 60.1u 0.5u)

.control
save i(vload0) i(vload90) i(vload180) i(vload270)
tran 2n 120u 0 5n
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
