* seqbench: the oscillator model and the co-simulated sequencer, sources and loads
* The deck that includes this file defines vdd, tclk, the clock delay tdelay and the sources
* vpd (pd_src), vib2 (ib2_set, in uA) and vforce (force_src).

vdd vdd 0 {vdd}
vhost vhost 0 {vdd}

* host bias outputs
xib1 vhost ib1 0 ib1_set seqbench_source
vib1 ib1_set 0 9.4
xib2 vhost ib2 0 ib2_set seqbench_source

* clock with real edges through a source resistance
vclk clk_src 0 pulse(0 {vdd} {tdelay} 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 50
cclk clk 0 20f

* power-down
rpd pd_src pd 1k
cpd pd 0 20f

* sequencer
xseq vdd 0 clk pd amp_ok bias_en run ready niaquad_seq_link
cbias_en bias_en 0 20f
crun run 0 20f
cready ready 0 1p

* oscillator model
n1 ib1 ib2 bias_en run amp_ok out0 out90 out180 out270 niaquad_model
.model niaquad_model niaquad vdd={vdd}
camp_ok amp_ok 0 20f

* The bench holds the model's AMP_OK low with a pull-down for the RUN timeout. Its gate is driven
* through 1 kOhm, and it swamps the model's 1 kOhm output resistance.
rforce force_src force_gate 1k
xforce amp_ok force_gate 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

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

* cascoded pfet source as the host's bias output, its reference set in uA by the voltage on set
.subckt seqbench_source vsup out vss set
gref ga vss set vss 1u
gcas vc vss set vss 1u
xe vc vc vsup vsup sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa ma ga vsup vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb ga vc ma vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc mc ga vsup vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd out vc mc vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
