* host around the macro: bias outputs, clock, power-down pin and the four mixer inputs

vdd vdd 0 {vdd}
vhost vhost 0 {vdd}

* host bias outputs: cascoded pfet sources, so a gated pin draws nothing
xib1 vhost ib1_pin host_source iref={ib1}
xib2 vhost ib2_pin host_source iref={ib2}
vib1 ib1_pin ib1 0
vib2 ib2_pin ib2 0

* The clock is a rail-to-rail sine. The sequencer's input bridge squares it, and a sine sets no
* breakpoints, so the analog step follows the oscillator rather than the clock edges (half the points).
vclk clk_src 0 sin({vdd/2} {vdd/2} {1/tclk} 20n)
rclk clk_src clk 50

* power-down through a source resistance, real edges
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+2n} 0 {tpdoff} 0 {tpdoff+2n} {vdd})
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
* wide-swing cascode: the mirror pair sees the same drain voltage, so the copy holds at every corner
iref ga 0 {iref}
icas vc 0 {iref}
xe vc vc vsup vsup sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa ma ga vsup vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb ga vc ma vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc mc ga vsup vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd out vc mc vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
