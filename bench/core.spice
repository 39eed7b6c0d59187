core: phase error of the drawn pair of sections, loop opened at section 1's input
.include ../build/netlist/biastree.spice
* IB1 of 7.3 uA puts the extracted core near 1 MHz at ss
.param ib1=7.3u ib2=10u

* the loop is opened where section 2's copies X2P and X2N enter section 1 (N1 and P1); a test current
* drives P1 and N1 in opposition, and X2P and X2N feed section 1 of a second core, so the break sees
* the input it drives

vdd vdd 0 {vdd}
vhost vhost 0 {vdd}
vena ena 0 {vdd}
venb enb 0 0
vrun run 0 {vdd}

* host bias outputs into one bias tree for each core
xib1 vhost ib1 host_source iref={ib1}
xib2 vhost ib2 host_source iref={ib2}
xbias vdd 0 ib1 ib2 ena enb ibp1 ibp2 ibq1 ibq2 ibr1 ibr2 itl1 itl2 iref ibn biastree
xlib1 vhost lib1 host_source iref={ib1}
xlib2 vhost lib2 host_source iref={ib2}
xlbias vdd 0 lib1 lib2 ena enb libp1 libp2 libq1 libq2 libr1 libr2 litl1 litl2 liref libn biastree

* bias-tree outputs that the core does not take
vref iref 0 0.9
vkp ibn 0 0.9
vlref liref 0 0.9
vlkp libn 0 0.9

xdut vdd 0 out0 out90 out180 out270 d0 d90 d180 d270 p1 n1 n2 x2p x2n
+ ibp1 ibq1 ibr1 itl1 ibp2 ibq2 ibr2 itl2 run s1 s2 niaquad_core

* test current at the break
itp 0 p1 dc 0 ac 1
itn n1 0 dc 0 ac 1

* the input that the break drives: section 1 of a second core
vsp x2n lp1 0
vsn x2p ln1 0
xload vdd 0 lo0 lo90 lo180 lo270 ld0 ld90 ld180 ld270 lp1 ln1 ln2 lx2p lx2n
+ libp1 libq1 libr1 litl1 libp2 libq2 libr2 litl2 run ls1 ls2 niaquad_core
vlo0 lo0 0 0.9
vlo90 lo90 0 0.9
vlo180 lo180 0 0.9
vlo270 lo270 0 0.9
vlx2p lx2p 0 0.55
vlx2n lx2n 0 0.55

* detector inputs and mixer inputs at 0.9 V
vd0 d0 0 0.9
vd90 d90 0 0.9
vd180 d180 0 0.9
vd270 d270 0 0.9
vld0 ld0 0 0.9
vld90 ld90 0 0.9
vld180 ld180 0 0.9
vld270 ld270 0 0.9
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
op
ac dec 200 100k 10meg

* section phase shifts, 180 degrees at the low end and 90 at the allpass frequency; the test current
* stands in for section 2's inverted copies, so section 1's shift is that of -out1
let out1 = i(vload0) - i(vload180)
let out2 = i(vload270) - i(vload90)
let shift1 = 180/pi*cph(-out1)
let shift2 = 180/pi*cph(out2/out1)

* cph starts on either side of 180 degrees, so both are brought into 0 to 360 at the low end
let shift1 = shift1 - 360*floor(shift1[0]/360)
let shift2 = shift2 - 360*floor(shift2[0]/360)
let shift_sum = shift1 + shift2
meas ac f180 when shift_sum=180
meas ac shift1_deg find shift1 at=f180
meas ac shift2_deg find shift2 at=f180
let phase_error_deg = abs(shift1_deg - shift2_deg)/2
let f_mhz = f180/1e6
print f_mhz shift1_deg shift2_deg phase_error_deg
.endc
.end
