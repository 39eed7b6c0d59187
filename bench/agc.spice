agc bench: open-loop integrator, trim curve, preset and power-down
vdd vdd 0 {vdd}
vmid mid 0 0.9

* IREF from a pmos cascode mirror standing for the host's bias output
ibias pg 0 10u
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpo pc pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpc iref cas pc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
vcas cas 0 0

* detector at rest supplies VBP and HREF
r0 d0 mid 1meg
r90 d90 mid 1meg
r180 d180 mid 1meg
r270 d270 mid 1meg
xdet vdd 0 iref d0 d90 d180 d270 0 0 q0 q90 q180 q270 href hlo hhi vbp peakdet

* detector outputs stand at HREF plus the error, through the hold's impedance
ve e 0 0
be hin 0 v = v(href) + v(e)
rh0 hin h0 100k
rh90 hin h90 100k
rh180 hin h180 100k
rh270 hin h270 100k
ch0 h0 0 0.6p
ch90 h90 0 0.6p
ch180 h180 0 0.6p
ch270 h270 0 0.6p

* integrator with its control node forced, trims into tail diodes with their base current
xagc vdd 0 vbp 0 0 h0 h90 h180 h270 href t1 t2 agc
vforce xagc.vctrl 0 0.8
vm1 t1 t1d 0
vm2 t2 t2d 0
xt1 t1d t1d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 t2d t2d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibase1 vdd t1d 3.6u
ibase2 vdd t2d 3.6u

* second integrator held in preset
vhold hold 0 pwl(0 0 10n 0 12n 1.8)
xagcp vdd 0 vbp 0 hold h0 h90 h180 h270 href p1 p2 agc
vmp1 p1 p1d 0
xp1 p1d p1d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 p2 p2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibasep1 vdd p1d 3.6u
ibasep2 vdd p2 3.6u

* whole amplitude loop in power-down on its own supply, IREF opened by the host
vddq vddq 0 {vdd}
vpdq pdq 0 pwl(0 0 10n 0 12n 1.8)
rq0 dq0 mid 1meg
rq90 dq90 mid 1meg
rq180 dq180 mid 1meg
rq270 dq270 mid 1meg
xdetq vddq 0 irefq dq0 dq90 dq180 dq270 pdq 0 hq0 hq90 hq180 hq270 hrefq hloq hhiq vbpq peakdet
xagcq vddq 0 vbpq pdq 0 hq0 hq90 hq180 hq270 hrefq tq1 tq2 agc
xwinq vddq 0 vbpq pdq hq0 hq90 hq180 hq270 hloq hhiq okq wincomp
xq1 tq1 tq1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xq2 tq2 tq2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* third integrator: impedance of the control node, DC held by a choke
xagcz vdd 0 vbp 0 0 h0 h90 h180 h270 href z1 z2 agc
xz1 z1 z1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xz2 z2 z2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vzdc zdc 0 0.85
lz zdc xagcz.vctrl 1e6
iz 0 xagcz.vctrl dc 0 ac 1n

.save v(href) v(xagcz.vctrl) i(vm1) i(vm2) i(vforce) i(vmp1) i(vddq) v(xagcp.vctrl)

.control
dc vforce 0.2 1.4 0.005
let trim1 = i(vm1)
let trim2 = i(vm2)
meas dc vnom when trim1=2.4u
meas dc vlow when trim1=0.1u
meas dc vhigh when trim1=6u
meas dc t12 find trim1 at=1.2
set vnomv = $&vnom
let dtrim = deriv(trim1)
meas dc gtrim find dtrim at=$vnomv
let mism = trim1 - trim2
meas dc mis find mism at=$vnomv
let trim_gain_us = gtrim*1e6
let trim_at_1v2_ua = t12*1e6
let trim_mismatch_pct = 100*mis/2.4u
let vctrl_nom_v = vnom
let vctrl_trim_zero_v = vlow
let vctrl_trim_6u_v = vhigh
echo "vctrl_nom_v = $&vctrl_nom_v"
echo "vctrl_trim_zero_v = $&vctrl_trim_zero_v"
echo "vctrl_trim_6u_v = $&vctrl_trim_6u_v"
echo "trim_at_1v2_ua = $&trim_at_1v2_ua"
echo "trim_gain_us = $&trim_gain_us"
echo "trim_mismatch_pct = $&trim_mismatch_pct"

alter vforce dc = $vnomv
dc ve -12m 12m 0.5m
let iint = i(vforce)
meas dc i0 find iint at=0
meas dc ip find iint at=1m
meas dc im find iint at=-1m
meas dc imax find iint at=12m
meas dc imin find iint at=-12m
meas dc ezero when iint=0
let integ_gm_us = (ip - im)/2m*1e6
let integ_max_na = imax*1e9
let integ_min_na = imin*1e9
let integ_offset_mv = ezero*1000
echo "integ_gm_us = $&integ_gm_us"
echo "integ_max_na = $&integ_max_na"
echo "integ_min_na = $&integ_min_na"
echo "integ_offset_mv = $&integ_offset_mv"

alter ve dc = 0
op
let s_tail = abs(@m.xagc.xmptaila.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xagc.xmptaila.msky130_fd_pr__pfet_01v8[vdsat])
let s_tailb = abs(@m.xagc.xmptailb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xagc.xmptailb.msky130_fd_pr__pfet_01v8[vdsat])
let s_pair = abs(@m.xagc.xmpa0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xagc.xmpa0.msky130_fd_pr__pfet_01v8[vdsat])
let s_load = @m.xagc.xmnla.msky130_fd_pr__nfet_01v8[vds] - @m.xagc.xmnla.msky130_fd_pr__nfet_01v8[vdsat]
let s_trim = @m.xagc.xmnt.msky130_fd_pr__nfet_01v8[vds] - @m.xagc.xmnt.msky130_fd_pr__nfet_01v8[vdsat]
let s_out = abs(@m.xagc.xmpt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xagc.xmpt1.msky130_fd_pr__pfet_01v8[vdsat])
let worst = s_tail
if s_tailb < worst
  let worst = s_tailb
end
if s_pair < worst
  let worst = s_pair
end
if s_load < worst
  let worst = s_load
end
if s_trim < worst
  let worst = s_trim
end
if s_out < worst
  let worst = s_out
end
let sat_margin_mv = 1000*worst
echo "sat_margin_mv = $&sat_margin_mv"
let itail = @m.xagc.xmptaila.msky130_fd_pr__pfet_01v8[id]*1e9
echo "integ_tail_na = $&itail"

ac dec 10 100 10meg
let zmag = abs(v(xagcz.vctrl))/1n
meas ac zlow find zmag at=1k
meas ac zhigh find zmag at=1meg
let rz_kohm = zhigh/1000
let cagc_pf = 1/(2*pi*1k*zlow)*1e12
echo "rz_kohm = $&rz_kohm"
echo "cagc_pf = $&cagc_pf"

tran 10n 10u 0 10n
let tp = i(vmp1)
meas tran tpre avg tp from=8u to=10u
meas tran vpre avg v(xagcp.vctrl) from=8u to=10u
meas tran ipdq avg i(vddq) from=8u to=10u
let trim_preset_ua = tpre*1e6
let vctrl_preset_v = vpre
let pd_current_na = -ipdq*1e9

echo "trim_preset_ua = $&trim_preset_ua"
echo "vctrl_preset_v = $&vctrl_preset_v"
echo "pd_current_na = $&pd_current_na"
.endc
.end
