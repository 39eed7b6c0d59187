four-phase sine currents written the way the oscillator benches write them
i0 0 n0 dc 30u sin(30u 10u 1meg 0 0 0)
i90 0 n90 dc 30u sin(30u 10u 1meg 0 0 -90)
i180 0 n180 dc 30u sin(30u 10u 1meg 0 0 -180)
i270 0 n270 dc 30u sin(30u 10u 1meg 0 0 -270)
r0 n0 0 1k
r90 n90 0 1k
r180 n180 0 1k
r270 n270 0 1k
vdd vd 0 1.8
rdd vd 0 5k
.control
tran 20n 24u 0 20n
let i0 = v(n0)/1k
let i90 = v(n90)/1k
let i180 = v(n180)/1k
let i270 = v(n270)/1k
let idd = -i(vdd)
linearize i0 i90 i180 i270 idd
set wr_singlescale
set wr_vecnames
wrdata ngspice_quad.txt i0 i90 i180 i270 idd
.endc
.end
