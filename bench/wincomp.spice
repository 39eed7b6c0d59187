wincomp bench: amplitude ramped up and down through both window edges, thresholds, offsets and margin at the trip points

vdd vdd 0 {vdd}

* host bias outputs into the bias tree
xib1 vdd ib1 host_source iref=6u
xib2 vdd ib2 host_source iref=10u
vpd pd 0 0
vhold hold 0 0
bena ena 0 v = {vdd} - v(pd)
benb enb 0 v = v(pd)
xbias vdd 0 ib1 ib2 ena enb ibp1 ibp2 ibq1 ibq2 ibr1 ibr2 itl1 itl2 iref ibn biastree
xlp1 ibp1 ibp1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp2 ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlq1 ibq1 ibq1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlq2 ibq2 ibq2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlr1 ibr1 ibr1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlr2 ibr2 ibr2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xln ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* detector inputs: 2 uA peak at 1 MHz times an envelope ramped from 0.8 to 1.25 of the target and back
.param f0=1meg
* the ramp is scaled by the measured IREF, so both edges are reached at every corner
.param escale=1
venv env 0 pwl(0 {0.8*escale} 4u {0.8*escale} 44u {1.25*escale} 48u {1.25*escale} 88u {0.8*escale})
.func ph(deg) {sin(2*pi*f0*time - deg*pi/180)}
b0 0 d0 i = 2u*v(env)*ph(0)
b90 0 d90 i = 2u*v(env)*ph(90)
b180 0 d180 i = -2u*v(env)*ph(0)
b270 0 d270 i = -2u*v(env)*ph(90)
c0 d0 0 75f
c90 d90 0 75f
c180 d180 0 75f
c270 d270 0 75f
vmi iref irefb 0
xdet vdd 0 irefb d0 d90 d180 d270 pd err low high vbp peakdet

* integrator held inside its range, so the loop stays open
verr err 0 0.95
xagc vdd 0 vbp pd hold err trim1 trim2 agc
xt1 trim1 trim1 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2 trim2 trim2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

xdut vdd 0 pd low high amp_ok wincomp
cok amp_ok 0 1p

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
let iref_ua = i(vmi)*1e6
echo "iref_ua = $&iref_ua"
set iref = $&iref_ua
let escale = iref_ua/10
alterparam escale = $&escale
reset
save v(env) v(amp_ok) v(low) v(high) v(vdd)
save @m.xdet.xmcl.msky130_fd_pr__nfet_01v8[vds] @m.xdet.xmcl.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdet.xmch.msky130_fd_pr__nfet_01v8[vds] @m.xdet.xmch.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdet.xmpc2.msky130_fd_pr__pfet_01v8[vds] @m.xdet.xmpc2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdet.xmpc3.msky130_fd_pr__pfet_01v8[vds] @m.xdet.xmpc3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdet.xmps2.msky130_fd_pr__pfet_01v8[vds] @m.xdet.xmps2.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdet.xmps3.msky130_fd_pr__pfet_01v8[vds] @m.xdet.xmps3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdet.xml1.msky130_fd_pr__nfet_01v8[vds] @m.xdet.xml1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdet.xmh1.msky130_fd_pr__nfet_01v8[vds] @m.xdet.xmh1.msky130_fd_pr__nfet_01v8[vdsat]
tran 5n 88u 0 5n
let half = v(vdd)/2
meas tran t_lo when v(amp_ok)=half rise=1
meas tran t_hi when v(amp_ok)=half fall=1 from=t_lo
meas tran t_hi2 when v(amp_ok)=half rise=1 from=46u
meas tran t_lo2 when v(amp_ok)=half fall=1 from=t_hi2
meas tran env_lo1 find v(env) at=t_lo
meas tran env_hi1 find v(env) at=t_hi
meas tran env_lo2 find v(env) at=t_lo2
meas tran env_hi2 find v(env) at=t_hi2
let env_lo = (env_lo1 + env_lo2)/2
let env_hi = (env_hi1 + env_hi2)/2
let lag_pct = 100*(env_lo1 - env_lo2)/2
echo "ramp_lag_pct = $&lag_pct"
let ml = min(min(@m.xdet.xmcl.msky130_fd_pr__nfet_01v8[vds] - @m.xdet.xmcl.msky130_fd_pr__nfet_01v8[vdsat], @m.xdet.xml1.msky130_fd_pr__nfet_01v8[vds] - @m.xdet.xml1.msky130_fd_pr__nfet_01v8[vdsat]), min(abs(@m.xdet.xmpc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdet.xmpc2.msky130_fd_pr__pfet_01v8[vdsat]), abs(@m.xdet.xmps2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdet.xmps2.msky130_fd_pr__pfet_01v8[vdsat])))
let mh = min(min(@m.xdet.xmch.msky130_fd_pr__nfet_01v8[vds] - @m.xdet.xmch.msky130_fd_pr__nfet_01v8[vdsat], @m.xdet.xmh1.msky130_fd_pr__nfet_01v8[vds] - @m.xdet.xmh1.msky130_fd_pr__nfet_01v8[vdsat]), min(abs(@m.xdet.xmpc3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdet.xmpc3.msky130_fd_pr__pfet_01v8[vdsat]), abs(@m.xdet.xmps3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdet.xmps3.msky130_fd_pr__pfet_01v8[vdsat])))
meas tran margin_lo find ml at=t_lo
meas tran margin_hi find mh at=t_hi
let lower_threshold_pct = 100*env_lo
let upper_threshold_pct = 100*env_hi
let offset_lo_pct = 100*env_lo*10/$iref - 90
let offset_hi_pct = 100*env_hi*10/$iref - 110
let sat_margin_mv = 1000*min(margin_lo, margin_hi)
echo "lower_threshold_pct = $&lower_threshold_pct"
echo "upper_threshold_pct = $&upper_threshold_pct"
echo "offset_lo_pct = $&offset_lo_pct"
echo "offset_hi_pct = $&offset_hi_pct"
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
