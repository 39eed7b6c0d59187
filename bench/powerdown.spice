powerdown: supply and bias-pin current with PD high after a run, sequencer as standard cells
* The co-simulated sequencer draws no current in ngspice, so this bench takes the synthesised netlist on
* the PDK's standard-cell SPICE models (make synth), with the clock running at 10 MHz through power-down.
.include ../build/synth/niaquad_seq.spice
.include ../spice/niaquad_cells.spice
.param ib1=16u ib2=10u tclk=100n tpd=200n tpdoff=30u

* host around the macro, as bench/host.spice gives it except for the clock

vdd vdd 0 {vdd}
vhost vhost 0 {vdd}

* host bias outputs: cascoded pfet sources, so a gated pin draws nothing
xib1 vhost ib1_pin host_source iref={ib1}
xib2 vhost ib2_pin host_source iref={ib2}
vib1 ib1_pin ib1 0
vib2 ib2_pin ib2 0

* The clock is a logic clock with 1 ns edges. The sine of the other macro benches holds the cells' clock
* input near its threshold for nanoseconds at every edge, which costs microamperes in the clock gate.
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n {tclk/2-1n} {tclk})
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

.control
save i(vdd) i(vib1) i(vib2) i(v.xdut.xseq.vcells) v(xdut.run)
tran 5n 60u 0 10n
let isup = -i(vdd) + i(vib1) + i(vib2)
let icells = i(v.xdut.xseq.vcells)
meas tran idd_a avg isup from=45u to=60u
meas tran cells_a avg icells from=45u to=60u
meas tran run_v max v(xdut.run) from=20u to=29u
let idd_ua = idd_a*1e6
let cells_idd_ua = cells_a*1e6
print idd_ua cells_idd_ua run_v
.endc
.end
