agc bench: trim curve over the error node's range, margin at both trim ends, preset, integrator and power-down

vdd vdd 0 {vdd}
vamp vamp 0 {vdd}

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

* detector at rest, inputs behind the copies' capacitance
cd0 d0 0 75f
cd90 d90 0 75f
cd180 d180 0 75f
cd270 d270 0 75f
xdet vamp 0 iref d0 d90 d180 d270 pd err low high vbp peakdet
xwin vamp 0 pd low high ok wincomp
cok ok 0 1p

* integrator: error node driven, trims into the sections' tail diodes beside the base tail
verr err 0 dc 0.9 ac 1
xdut vamp 0 vbp pd hold err trim1 trim2 agc
vm1 trim1 itl1 0
vm2 trim2 itl2 0
xt1 itl1 itl1 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xt2 itl2 itl2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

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
* trim curve
dc verr 0.3 1.6 2m
let trim = i(vm1)
let gt = -deriv(trim)
meas dc m_err_trim_zero_v when trim=0.1u fall=last
meas dc m_err_nom_v when trim=2.4u fall=last
meas dc m_err_trim_6u_v when trim=6u fall=last
meas dc m_trim_gain_us find gt when trim=2.4u fall=last
meas dc m_trim2_ua find i(vm2) when trim=2.4u fall=last
let trim_gain_us = m_trim_gain_us*1e6
let trim_mismatch_pct = 100*(m_trim2_ua/2.4u - 1)
echo "err_trim_zero_v = $&m_err_trim_zero_v"
echo "err_nom_v = $&m_err_nom_v"
echo "err_trim_6u_v = $&m_err_trim_6u_v"
echo "trim_gain_us = $&trim_gain_us"
echo "trim_mismatch_pct = $&trim_mismatch_pct"
set elo = $&m_err_trim_6u_v
set ehi = $&m_err_trim_zero_v

* saturation margin at both ends of the trim range
set wmin = 1
foreach e $elo $ehi
  alter verr dc = $e
  op
  let worst = $wmin
  let worst = min(worst, @m.xdet.xmf1.msky130_fd_pr__nfet_01v8[vds] - @m.xdet.xmf1.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = min(worst, @m.xdet.xmcf.msky130_fd_pr__nfet_01v8[vds] - @m.xdet.xmcf.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = min(worst, abs(@m.xdet.xmpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdet.xmpc1.msky130_fd_pr__pfet_01v8[vdsat]))
  let worst = min(worst, abs(@m.xdet.xmps1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdet.xmps1.msky130_fd_pr__pfet_01v8[vdsat]))
  let worst = min(worst, @m.xdut.xmnt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnt1.msky130_fd_pr__nfet_01v8[vdsat])
  let worst = min(worst, abs(@m.xdut.xmpt11.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpt11.msky130_fd_pr__pfet_01v8[vdsat]))
  let worst = min(worst, abs(@m.xdut.xmppr0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmppr0.msky130_fd_pr__pfet_01v8[vdsat]))
  set wmin = $&worst
end
let sat_margin_mv = 1000*$wmin
echo "sat_margin_mv = $&sat_margin_mv"

* integrator: the error node's admittance gives cagc at 1 kHz and rz at 10 MHz
alter verr dc = $ehi
ac lin 2 1k 1k
let cagc_pf = -imag(i(verr))/(2*pi*1e3)*1e12
echo "cagc_pf = $&cagc_pf"
ac lin 2 10meg 10meg
let rz_kohm = -1/real(i(verr))/1e3
echo "rz_kohm = $&rz_kohm"

* preset: hold high, the error node released to the replica
alter vhold dc = {vdd}
op
let vpre = v(xdut.vpre)
alter verr dc = $&vpre
op
let trim_preset_ua = i(vm1)*1e6
echo "trim_preset_ua = $&trim_preset_ua"
.endc
.end
