peakdet bench: balance against the reference at three frequencies, window levels, ripple and margin

vdd vdd 0 {vdd}

* host bias outputs into the bias tree, enabled
xib1 vdd ib1 host_source iref=6u
xib2 vdd ib2 host_source iref=10u
vena ena 0 {vdd}
venb enb 0 0
xbias vdd 0 ib1 ib2 ena enb ibp1 ibp2 ibq1 ibq2 ibr1 ibr2 itl1 itl2 irefb ibn biastree
vmi irefb iref 0
xlp1 ibp1 ibp1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp2 ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlq1 ibq1 ibq1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlq2 ibq2 ibq2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlr1 ibr1 ibr1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlr2 ibr2 ibr2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xln ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* detector inputs: the sections' DP and DM copies, 2 uA peak each, behind the copies' drain capacitance
.param f0=1meg amp=2u
.func ph(deg) {sin(2*pi*f0*time - deg*pi/180)}
b0 0 d0 i = {amp}*ph(0)
b90 0 d90 i = {amp}*ph(90)
b180 0 d180 i = -{amp}*ph(0)
b270 0 d270 i = -{amp}*ph(90)
c0 d0 0 75f
c90 d90 0 75f
c180 d180 0 75f
c270 d270 0 75f

vpd pd 0 0
vhold hold 0 0
xdut vdd 0 iref d0 d90 d180 d270 pd err low high vbp peakdet

* next stages: integrator with its node held inside its range, comparators at their trip level
xagc vdd 0 vbp pd hold err trim1 trim2 agc
xt1 trim1 trim1 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2 trim2 trim2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
verr err 0 0.95
vlow low 0 {vdd/2}
vhigh high 0 {vdd/2}
xwin vdd 0 pd low high ok wincomp
cok ok 0 1p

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
* saturation margin at the operating point, where d270 stands at its positive peak
op
let worst = 1
let worst = min(worst, @m.xdut.xmnref1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnref1.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, @m.xdut.xmnbp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnbp.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, @m.xdut.xmnminus.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnminus.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, @m.xdut.xmnpc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnpc.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, @m.xdut.xms270.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xms270.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, @m.xdut.xmf1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmf1.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, @m.xdut.xml1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xml1.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, @m.xdut.xmh1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmh1.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, @m.xdut.xmncr.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmncr.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, @m.xdut.xmncb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmncb.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, @m.xdut.xmncm.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmncm.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, @m.xdut.xmcs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcs.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, @m.xdut.xmcf.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcf.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, @m.xdut.xmcl.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmcl.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, @m.xdut.xmch.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmch.msky130_fd_pr__nfet_01v8[vdsat])
let worst = min(worst, abs(@m.xdut.xmpbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpbp.msky130_fd_pr__pfet_01v8[vdsat]))
let worst = min(worst, abs(@m.xdut.xmpplus.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpplus.msky130_fd_pr__pfet_01v8[vdsat]))
let worst = min(worst, abs(@m.xdut.xmps0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmps0.msky130_fd_pr__pfet_01v8[vdsat]))
let worst = min(worst, abs(@m.xdut.xmps1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmps1.msky130_fd_pr__pfet_01v8[vdsat]))
let worst = min(worst, abs(@m.xdut.xmps2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmps2.msky130_fd_pr__pfet_01v8[vdsat]))
let worst = min(worst, abs(@m.xdut.xmps3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmps3.msky130_fd_pr__pfet_01v8[vdsat]))
let worst = min(worst, abs(@m.xdut.xmpcb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpcb.msky130_fd_pr__pfet_01v8[vdsat]))
let worst = min(worst, abs(@m.xdut.xmpcp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpcp.msky130_fd_pr__pfet_01v8[vdsat]))
let worst = min(worst, abs(@m.xdut.xmpc0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpc0.msky130_fd_pr__pfet_01v8[vdsat]))
let worst = min(worst, abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_01v8[vdsat]))
let worst = min(worst, abs(@m.xdut.xmpc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpc2.msky130_fd_pr__pfet_01v8[vdsat]))
let worst = min(worst, abs(@m.xdut.xmpc3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpc3.msky130_fd_pr__pfet_01v8[vdsat]))
let sat_margin_mv = 1000*worst
let input_dc_v = v(d0)
let iref_ua = i(vmi)*1e6
echo "iref_ua = $&iref_ua"
set iref = $&iref_ua
echo "sat_margin_mv = $&sat_margin_mv"
echo "input_dc_v = $&input_dc_v"

* balance: the error current at the target and 10 % above it, in each case after 4 us
save i(verr) i(vlow) i(vhigh) v(d0)
foreach fk 7 10 14
  if $fk = 7
    alterparam f0=0.7meg
  end
  if $fk = 10
    alterparam f0=1meg
  end
  if $fk = 14
    alterparam f0=1.4meg
  end
  alterparam amp=2u
  reset
  tran 5n 8u 0 5n
  meas tran ie1 avg i(verr) from=4u to=8u
  meas tran il1 avg i(vlow) from=4u to=8u
  meas tran ih1 avg i(vhigh) from=4u to=8u
  meas tran iepp pp i(verr) from=4u to=8u
  meas tran dmax max v(d0) from=4u to=8u
  meas tran dmin min v(d0) from=4u to=8u
  set ie1 = $&ie1
  set il1 = $&il1
  set ih1 = $&ih1
  set iepp = $&iepp
  set dmax = $&dmax
  set dmin = $&dmin
  alterparam amp=2.2u
  reset
  tran 5n 8u 0 5n
  meas tran ie2 avg i(verr) from=4u to=8u
  meas tran il2 avg i(vlow) from=4u to=8u
  meas tran ih2 avg i(vhigh) from=4u to=8u
  let kd = (ie2 - $ie1)/ln(1.1)
  let sp = 100*(sqrt(1 - 0.21*$ie1/(ie2 - $ie1)) - 1)
  let lo = 100*(sqrt(1 - 0.21*$il1/(il2 - $il1)) - 1)
  let hi = 100*(sqrt(1 - 0.21*$ih1/(ih2 - $ih1)) - 1)
  let rip = 100*$iepp/abs(kd)
  if $fk = 10
    let kdn = abs(kd)*1e6
    let swing = ($dmax - $dmin)/2
    echo "kd_ua_per_ln = $&kdn"
    echo "ripple_pct = $&rip"
    echo "input_swing_v = $&swing"
    echo "window_low_pct = $&lo"
    echo "window_high_pct = $&hi"
  end
  let own = 100*((1 + sp/100)*10/$iref - 1)
  if $fk = 7
    echo "setpoint_0p7_pct = $&sp"
    echo "detector_0p7_pct = $&own"
  end
  if $fk = 10
    echo "setpoint_1p0_pct = $&sp"
    echo "detector_1p0_pct = $&own"
  end
  if $fk = 14
    echo "setpoint_1p4_pct = $&sp"
    echo "detector_1p4_pct = $&own"
  end
end
.endc
.end
