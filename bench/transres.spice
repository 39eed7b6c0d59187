transres: transresistance, harmonics at 1 uA and saturation margins
.param ib1=6u izdc=0

vdd vdd 0 {vdd}
vhost vhost 0 {vdd}
vena ena 0 {vdd}
venb enb 0 0

* host bias outputs and the bias tree
xib1 vhost ib1 host_source iref={ib1}
xib2 vhost ib2 host_source iref=10u
xbias vdd 0 ib1 ib2 ena enb ibp1 ibp2 ibq1 ibq2 ibr1 ibr2 itl1 itl2 iref ibn biastree
xlp1 ibp1 ibp1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlp2 ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlq1 ibq1 ibq1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlq2 ibq2 ibq2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlr2 ibr2 ibr2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xln ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlt1 itl1 itl1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlt2 itl2 itl2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xr vdd 0 z vr ibr1 transres

* z driven as by the cccdta's copies: 1 uA peak at 1 MHz on the dc that holds z at VR
iz z 0 dc {izdc} ac 1 sin(0 1u 1meg)
rz z vr 1meg

* the pair's gates and the wiring load z and VR
cz z 0 100f
cvr vr 0 60f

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
* the replica that follows z feeds its current into z; take it out again
op
let shift_ua = 1e6*@m.xr.xmfb.msky130_fd_pr__nfet_01v8[id]
set izset = $&@m.xr.xmfb.msky130_fd_pr__nfet_01v8[id]
alterparam izdc = $izset
reset
op
let shift_ua = 1e6*@m.xr.xmfb.msky130_fd_pr__nfet_01v8[id]
let offset_mv = 1e3*(v(z) - v(vr))
let vr_v = v(vr)
let gate_headroom_mv = 1e3*abs(@m.xr.xmpb.msky130_fd_pr__pfet_01v8[vds])

set nlist = ( mc mb m1 m2 fa fb )
set plist = ( pr pb1 pb2 pa pb )
let sat_margin_mv = 1e4
foreach dev $nlist
  let margin = 1e3*(abs(@m.xr.xm{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xr.xm{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst = $dev
  end
end
foreach dev $plist
  let margin = 1e3*(abs(@m.xr.xm{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xr.xm{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst = $dev
  end
end
echo "worst saturated device: $worst"
set opplot = $curplot

ac lin 1 100k 100k
let rk_kohm = 1e-3/(1/vm(z) - 1e-6)
set acplot = $curplot

* harmonics of v(z) over the last four periods
tran 5n 8u 0 5n
linearize v(z)
let n = length(time)
let win = 2*pi*1e6*time[n/2,n-2]
let x = v(z)[n/2,n-2]
let x = x - mean(x)
let h1 = sqrt(mean(x*sin(win))^2 + mean(x*cos(win))^2)
let h2 = sqrt(mean(x*sin(2*win))^2 + mean(x*cos(2*win))^2)
let h3 = sqrt(mean(x*sin(3*win))^2 + mean(x*cos(3*win))^2)
let hd2_dbc = 20*log10(h2/h1)
let hd3_dbc = 20*log10(h3/h1)

let rk_kohm = {$acplot}.rk_kohm
let sat_margin_mv = {$opplot}.sat_margin_mv
let offset_mv = {$opplot}.offset_mv
let vr_v = {$opplot}.vr_v
let gate_headroom_mv = {$opplot}.gate_headroom_mv
let shift_ua = {$opplot}.shift_ua
print rk_kohm hd2_dbc hd3_dbc sat_margin_mv gate_headroom_mv vr_v offset_mv shift_ua
.endc
.end
