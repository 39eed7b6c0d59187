peakdet bench: four phased test currents, amplitude steps and copy offsets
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

* test currents in uA: envelope steps at 22 us and 32 us, offsets from 42 us
venv env 0 pwl(0 2 22u 2 22.05u 2.2 32u 2.2 32.05u 2)
vpair pair 0 pwl(0 0 42u 0 42.05u 0.2 52u 0.2 52.05u 0)
vcomm comm 0 pwl(0 0 52u 0 52.05u 0.2 62u 0.2 62.05u 0)
vsing sing 0 pwl(0 0 62u 0 62.05u 0.2)
.func ph(deg) {sin(2*pi*f0*time - deg*pi/180)}
b0 0 d0 i = 1u*(v(env)*ph(0) + v(pair) + v(comm) + v(sing))
b90 0 d90 i = 1u*v(env)*ph(90)
b180 0 d180 i = 1u*(-v(env)*ph(0) - v(pair) + v(comm))
b270 0 d270 i = -1u*v(env)*ph(90)
r0 d0 mid 1meg
r90 d90 mid 1meg
r180 d180 mid 1meg
r270 d270 mid 1meg
c0 d0 0 50f
c90 d90 0 50f
c180 d180 0 50f
c270 d270 0 50f

xdut vdd 0 iref d0 d90 d180 d270 pd hold h0 h90 h180 h270 href hlo hhi vbp peakdet

* next stages: integrator with its control node forced, window comparator, trims into tail diodes
xagc vdd 0 vbp pd hold h0 h90 h180 h270 href t1 t2 agc
vforce xagc.vctrl 0 0.85
xwin vdd 0 vbp pd h0 h90 h180 h270 hlo hhi ok wincomp
xt1 t1 t1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2 t2 t2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibase1 vdd t1 3.6u
ibase2 vdd t2 3.6u

.save i(vforce) v(vdd) v(h0) v(h90) v(h180) v(h270) v(href) v(d0)

.control
op
let vdsat_p = abs(@m.xdut.xmpb0a.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_p_ref = abs(@m.xdut.xmpbref.msky130_fd_pr__pfet_01v8[vdsat])
let sat_ref = abs(@m.xdut.xmpbref.msky130_fd_pr__pfet_01v8[vds]) - vdsat_p_ref
let sat_leak = @m.xdut.xmnl0a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnl0a.msky130_fd_pr__nfet_01v8[vdsat]
let sat_leakref = @m.xdut.xmnlref1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnlref1.msky130_fd_pr__nfet_01v8[vdsat]
let sat_bp = @m.xdut.xmnbp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnbp.msky130_fd_pr__nfet_01v8[vdsat]
let opworst = sat_ref
if sat_leak < opworst
  let opworst = sat_leak
end
if sat_leakref < opworst
  let opworst = sat_leakref
end
if sat_bp < opworst
  let opworst = sat_bp
end
let vsup = v(vdd)
set opworst = $&opworst
set vsup = $&vsup
set vdsat_p = $&vdsat_p

tran 5n 72u 0 5n
let hm = (v(h0) + v(h90) + v(h180) + v(h270))/4
meas tran dmax max v(d0) from=2u to=22u
meas tran hm0 avg hm from=20u to=21u
meas tran hr avg v(href) from=20u to=21u
meas tran hmax0 max hm from=20u to=21u
meas tran hmin0 min hm from=20u to=21u
meas tran hm1 avg hm from=30u to=31u
meas tran iq0 avg i(vforce) from=20u to=21u
meas tran iq1 avg i(vforce) from=30u to=31u
meas tran hm2 avg hm from=50u to=51u
meas tran hm3 avg hm from=60u to=61u
meas tran hm4 avg hm from=70u to=71u
let step = hm1 - hm0
let up90 = hm0 + 0.9*step
let dn10 = hm0 + 0.1*step
meas tran tup when hm=up90 rise=1 from=22u
meas tran tdn when hm=dn10 fall=1 from=32u

let kd_mv_per_pct = 1000*step/10
let gain_error_pct = 10*(hm0 - hr)/step
let setpoint_error_pct = -10*iq0/(iq1 - iq0)
let ripple_pct = 10*(hmax0 - hmin0)/step
let settle_up_us = (tup - 22u)*1e6
let settle_down_us = (tdn - 32u)*1e6
let offset_pair_shift_pct = 10*(hm2 - hm0)/step
let offset_common_shift_pct = 10*(hm3 - hm0)/step
let offset_single_shift_pct = 10*(hm4 - hm0)/step
let sat_src = $vsup - dmax - $vdsat_p
let worst = $opworst
if sat_src < worst
  let worst = sat_src
end
let sat_margin_mv = 1000*worst
let dmax_v = dmax
echo "kd_mv_per_pct = $&kd_mv_per_pct"
echo "gain_error_pct = $&gain_error_pct"
echo "setpoint_error_pct = $&setpoint_error_pct"
echo "ripple_pct = $&ripple_pct"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "offset_pair_shift_pct = $&offset_pair_shift_pct"
echo "offset_common_shift_pct = $&offset_common_shift_pct"
echo "offset_single_shift_pct = $&offset_single_shift_pct"
echo "input_peak_v = $&dmax_v"
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
