wincomp bench: amplitude ramp through the window
.param f0=1meg

vdd vdd 0 {vdd}
vmid mid 0 0.9

* IREF from a pmos cascode mirror standing for the host's bias output
ibias pg 0 10u
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpo pc pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpc iref cas pc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vcas cas 0 0

vpd pd 0 0
vhold hold 0 pwl(0 0 10n 0 12n 1.8 2u 1.8 2.002u 0)

* four phased test currents, envelope in uA rising 1.6 to 2.4 from 6 us to 86 us
venv env 0 pwl(0 1.6 6u 1.6 86u 2.4)
.func ph(deg) {sin(2*pi*f0*time - deg*pi/180)}
b0 0 d0 i = 1u*v(env)*ph(0)
b90 0 d90 i = 1u*v(env)*ph(90)
b180 0 d180 i = -1u*v(env)*ph(0)
b270 0 d270 i = -1u*v(env)*ph(90)
r0 d0 mid 1meg
r90 d90 mid 1meg
r180 d180 mid 1meg
r270 d270 mid 1meg
c0 d0 0 50f
c90 d90 0 50f
c180 d180 0 50f
c270 d270 0 50f

xdet vdd 0 iref d0 d90 d180 d270 pd hold h0 h90 h180 h270 href hlo hhi vbp peakdet
xagc vdd 0 vbp pd hold h0 h90 h180 h270 href t1 t2 agc
xt1 t1 t1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 t2 t2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibase1 vdd t1 3.6u
ibase2 vdd t2 3.6u

* comparator under test, its output loaded by a sequencer input
xdut vdd 0 vbp pd h0 h90 h180 h270 hlo hhi ok wincomp
cok ok 0 5f

.save v(env) v(ok) v(h0) v(h90) v(h180) v(h270) v(hlo) v(hhi)

.control
op
let s_tail = abs(@m.xdut.xmptaill.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmptaill.msky130_fd_pr__pfet_01v8[vdsat])
let s_pair = abs(@m.xdut.xmpbl0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpbl0.msky130_fd_pr__pfet_01v8[vdsat])
let s_tailh = abs(@m.xdut.xmptailh.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmptailh.msky130_fd_pr__pfet_01v8[vdsat])
let worst = s_tail
if s_pair < worst
  let worst = s_pair
end
if s_tailh < worst
  let worst = s_tailh
end
let sat_margin_mv = 1000*worst
echo "sat_margin_mv = $&sat_margin_mv"

tran 10n 90u 0 10n
let hm = (v(h0) + v(h90) + v(h180) + v(h270))/4
let vhalf = 0.9
meas tran ton when v(ok)=vhalf rise=1 from=6u
meas tran toff when v(ok)=vhalf fall=last from=6u
meas tran elo find v(env) at=ton
meas tran ehi find v(env) at=toff
meas tran hmlo find hm at=ton
meas tran hmhi find hm at=toff
meas tran vlo find v(hlo) at=ton
meas tran vhi find v(hhi) at=toff
meas tran hma avg hm from=18u to=19u
meas tran hmb avg hm from=78u to=79u
meas tran okend avg v(ok) from=88u to=90u
let lower_threshold_pct = 50*elo
let upper_threshold_pct = 50*ehi
* envelope 1.725 and 2.325 uA in those windows, 30 % apart
let kd = (hmb - hma)/30
let offset_lo_mv = 1000*(hmlo - vlo)
let offset_hi_mv = 1000*(hmhi - vhi)
let half_window_mv = 1000*10*kd
let ok_high_v = okend
echo "lower_threshold_pct = $&lower_threshold_pct"
echo "upper_threshold_pct = $&upper_threshold_pct"
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_hi_mv = $&offset_hi_mv"
echo "half_window_mv = $&half_window_mv"
.endc
.end
