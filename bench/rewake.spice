rewake: a wake-up 2 us after a short power-down, against the cold wake-up before it
.include ../spice/niaquad.spice
.param ib1=8.2u ib2=10u tclk=100n

vdd vdd 0 {vdd}
vhost vhost 0 {vdd}

* host bias outputs: cascoded pfet sources, so a gated pin draws nothing
xib1 vhost ib1_pin host_source iref={ib1}
xib2 vhost ib2_pin host_source iref={ib2}
vib1 ib1_pin ib1 0
vib2 ib2_pin ib2 0

vclk clk_src 0 sin({vdd/2} {vdd/2} {1/tclk} 20n)
rclk clk_src clk 50

* cold release at 1 us, a 2 us power-down from 61 us, second release at 63 us
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 61u 0 61.002u {vdd} 63u {vdd} 63.002u 0)
rpd pd_src pd 1k

xdut vdd 0 ib1 ib2 pd clk out0 out90 out180 out270 ready amp_ok niaquad

* mixer inputs at 0.9 V
cl0 out0 0 2p
rl0 out0 m0 200
vload0 m0 0 0.9
cl90 out90 0 2p
rl90 out90 m90 200
vload90 m90 0 0.9
cl180 out180 0 2p
rl180 out180 m180 200
vload180 m180 0 0.9
cl270 out270 0 2p
rl270 out270 m270 200
vload270 m270 0 0.9
cready ready 0 1p
camp amp_ok 0 1p

.subckt host_source vsup out iref=10u
iref ga 0 {iref}
icas vc 0 {iref}
xe vc vc vsup vsup sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa ma ga vsup vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb ga vc ma vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc mc ga vsup vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd out vc mc vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends

.control
save i(vload0) i(vload90) i(vload180) i(vload270) v(pd)
tran 2n 108u 0 10n
let i0 = i(vload0)
let i90 = i(vload90)
let i180 = i(vload180)
let i270 = i(vload270)
let pd = v(pd)
linearize i0 i90 i180 i270 pd
set wr_singlescale
set wr_vecnames
wrdata rewake.txt i0 i90 i180 i270 pd
.endc
.end
