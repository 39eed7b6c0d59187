allpass section: response, servo residual and saturation margins, driven and loaded by sections
.include spice/section.spice
.param ib1=6u trim=2.4u

vdd vdd 0 {vdd}
vhost vhost 0 {vdd}
vena ena 0 {vdd}
venb enb 0 0
vrun run 0 {vdd}

* host bias outputs and the bias trees
xib1 vhost ib1 host_source iref={ib1}
xib2 vhost ib2 host_source iref=10u
xbias vdd 0 ib1 ib2 ena enb ibp1 ibp2 ibq1 ibq2 ibr1 ibr2 itl1 itl2 iref ibn biastree
xib1p vhost ib1p host_source iref={ib1}
xib2p vhost ib2p host_source iref=10u
xbiasp vdd 0 ib1p ib2p ena enb ibpp ibpu ibqp ibqu ibrp ibru itlp itlu irefp ibnp biastree

* nominal tail trim on each tail, as the amplitude loop sets it
xtrim1 vhost itl1 host_source iref={trim}
xtrim2 vhost itl2 host_source iref={trim}
xtrimp vhost itlp host_source iref={trim}

* previous section: its copies drive the section under test; ac drive at its own inputs
iinp 0 pp dc 0 ac 1
iinn 0 pn dc 0 ac 1 180
xprev vdd 0 pp pn pa pb xpp xpn pdp pdm ibpp ibqp ibrp itlp run sprev section
vmp xpp p 0
vmn xpn n 0

* section under test
xs vdd 0 p n oa ob xp xn dp dm ibp1 ibq1 ibr1 itl1 run s section
itest 0 n dc 0 ac 0
itestp 0 p dc 0 ac 0

* next section, fed through ammeters; its own copies held at the input level
vmxp xp xpn2 0
vmxn xn xnn2 0
xnext vdd 0 xpn2 xnn2 ob2 oa2 xp2 xn2 dp2 dm2 ibp2 ibq2 ibr2 itl2 run snext section
vlxp2 xp2 0 0.57
vlxn2 xn2 0 0.57

* unused outputs of the previous section's spare tree and pins
vlpa pa 0 0.9
vlpb pb 0 0.9
vlpdp pdp 0 0.9
vlpdm pdm 0 0.9

* detector
vmdp dp dpd 0
vmdm dm dmd 0
xpk vdd 0 iref dpd dp2 dmd dm2 enb err low high vbp peakdet
verr err 0 0.95
vlow low 0 {vdd/2}
vhigh high 0 {vdd/2}

* mixer inputs at 0.9 V
rloa oa moa 200
cloa oa 0 2p
vloa moa 0 0.9
rlob ob mob 200
clob ob 0 2p
vlob mob 0 0.9
rloa2 oa2 moa2 200
cloa2 oa2 0 2p
vloa2 moa2 0 0.9
rlob2 ob2 mob2 200
clob2 ob2 0 2p
vlob2 mob2 0 0.9

* shunts the correction integrator for the ac runs that read the section alone
cservo s 0 1f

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
* saturation margins at the top of the IB1 range
alterparam ib1=16u
reset
op
set nlist = ( d1p d2p mfp msp nfp d1n d2n mfn msn nfn zp1 zp2 zn1 zn2 zn3 zn4 qn vcn qc t tr )
set nlist = ( $nlist s1 s2 st1 st2 f1 f2 n1 nc1 xn2 xnc2 dm2 dmc2 n2 nc2 xp2 xpc2 dp2 dpc2 sn snc corr on1 onc1 on2 onc2 )
set plist = ( pr pbp pfp cgp pbn pfn cgn pz pzc qr qa qb vcp tp tail1 tail2 g1 g2 )
set plist = ( $plist p1 c1 o1 oc1 xp1 xpc1 dp1 dpc1 k1 kc1 sp spc )
set plist = ( $plist p2 c2 o2 oc2 xn1 xnc1 dm1 dmc1 k2 kc2 )
set rnlist = ( mc mb m1 m2 fa fb )
set rplist = ( pr pb1 pb2 pa pb )
let sat_margin_mv = 1e4
set worst = none
foreach dev $nlist
  let margin = 1e3*(abs(@m.xs.xcd.xm{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xcd.xm{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst = cccdta.$dev
  end
end
foreach dev $plist
  let margin = 1e3*(abs(@m.xs.xcd.xm{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xcd.xm{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst = cccdta.$dev
  end
end
foreach dev $rnlist
  let margin = 1e3*(abs(@m.xs.xrk.xm{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xs.xrk.xm{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst = transres.$dev
  end
end
foreach dev $rplist
  let margin = 1e3*(abs(@m.xs.xrk.xm{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs.xrk.xm{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst = transres.$dev
  end
end
echo "worst saturated device at IB1 = 16 uA: $worst"
let servo_top_v = v(s)
let id_top_na = 1e9*(i(vloa) - i(vlob))/20
print v(xs.z) v(xs.vr) v(p) v(n) servo_top_v id_top_na
set opplot = $curplot

* residual dc of id at nominal IB1, read at the pins
alterparam ib1=6u
reset
op
let id_dc_na = 1e9*(i(vloa) - i(vlob))/20
let servo_v = v(s)
print v(xs.z) v(xs.vr) v(p) v(n) v(sprev) v(s) v(snext) id_dc_na 1e9*i(vmp) 1e9*i(vmn) 1e9*i(vmxp) 1e9*i(vmxn)
set dcplot = $curplot

* rn and c from the admittance at n
alter iinp ac=0
alter iinn ac=0
alter itest ac=1
ac lin 1 20k 20k
let y = 1/v(n)
let rn_kohm = 1e-3/real(y)
let c_pf = 1e12*imag(y)/(2*pi*20e3)
let f_rc = 1e9/(2*pi*rn_kohm*c_pf)
set rcplot = $curplot
let frc_hz = f_rc
set frc = $&frc_hz

* n-to-p gain ratio from the z response at 20 kHz, integrator shunted
alter cservo=1
alter itest ac=0
alter itestp ac=1
ac lin 1 20k 20k
let zp = vm(xs.z)
set zpplot = $curplot
alter itestp ac=0
alter itest ac=1
ac lin 1 20k 20k
let gain_ratio_np = vm(xs.z)/{$zpplot}.zp
set gainplot = $curplot

* response from the previous section's copy into the next section's p input, integrator shunted,
* phase taken from 10 kHz
alter itest ac=0
alter iinp ac=1
alter iinn ac=1 180
ac dec 100 10k 10meg
let g = i(vmxp)/i(vmp)
let ph0 = cph(g)[0]
let ph = 180/pi*(cph(g) - ph0)
let mag = abs(g)
meas ac f90 when ph=-90
meas ac gain_f90 find mag at=f90
meas ac phase_1mhz_deg find ph at=1meg

* outa against the inverted outb at 1 MHz; the macro's quadrature error is about this angle
let skew = 180/pi*ph(-i(vloa)/i(vlob))
meas ac pin_skew_deg find skew at=1meg
let f90_mhz = f90/1e6
set f90plot = $curplot

* excess phase at 1/(2 pi Rn C)
ac lin 1 $frc $frc
let excess_deg = -90 - 180/pi*(cph(i(vmxp)/i(vmp)) - {$f90plot}.ph0)
set excessplot = $curplot

* correction loop's phase at 0.7 MHz: the same response with the integrator in place
ac lin 1 0.7meg 0.7meg
let ph_servo = 180/pi*cph(i(vmxp)/i(vmp))
set servoplot = $curplot
alter cservo=1f
ac lin 1 0.7meg 0.7meg
let servo_phase_deg = 180/pi*cph(i(vmxp)/i(vmp)) - {$servoplot}.ph_servo
set phaseplot = $curplot

* excess phase at the ends and the middle of the IB1 range, each at its own 1/(2 pi Rn C)
foreach current 2u 9.4u 16u
  alterparam ib1=$current
  reset
  op
  let servo_at_v = v(s)
  set sp = $curplot
  alter cservo=1
  alter iinp ac=0
  alter iinn ac=0
  alter itest ac=1
  ac lin 1 20k 20k
  let y = 1/v(n)
  let f_at = real(y)/(2*pi*imag(y)/(2*pi*20e3))
  set fat = $&f_at
  alter itest ac=0
  alter iinp ac=1
  alter iinn ac=1 180
  ac lin 1 10k 10k
  let ph_low = cph(i(vmxp)/i(vmp))
  set lowplot = $curplot
  ac lin 1 $fat $fat
  let excess_at = -90 - 180/pi*(cph(i(vmxp)/i(vmp)) - {$lowplot}.ph_low)
  let servo_at = {$sp}.servo_at_v
  print excess_at servo_at
  set excess_$current = $&excess_at
  alter cservo=1f
end
let excess_2u_deg = $excess_2u
let excess_9u4_deg = $excess_9.4u
let excess_16u_deg = $excess_16u
let excess_phase_deg = max(excess_2u_deg, max(excess_9u4_deg, excess_16u_deg))

let rn_kohm = {$rcplot}.rn_kohm
let c_pf = {$rcplot}.c_pf
let f_rc_mhz = {$rcplot}.f_rc/1e6
let f90_mhz = {$f90plot}.f90_mhz
let gain_f90 = {$f90plot}.gain_f90
let phase_1mhz_deg = {$f90plot}.phase_1mhz_deg
let pin_skew_deg = {$f90plot}.pin_skew_deg
let gain_ratio_np = {$gainplot}.gain_ratio_np
let excess_deg = {$excessplot}.excess_deg
let sat_margin_mv = {$opplot}.sat_margin_mv
let servo_top_v = {$opplot}.servo_top_v
let id_dc_na = {$dcplot}.id_dc_na
let servo_v = {$dcplot}.servo_v
let servo_phase_deg = {$phaseplot}.servo_phase_deg
print rn_kohm c_pf f_rc_mhz f90_mhz gain_f90 phase_1mhz_deg excess_deg servo_phase_deg pin_skew_deg
print excess_2u_deg excess_9u4_deg excess_16u_deg excess_phase_deg
print sat_margin_mv id_dc_na servo_top_v servo_v gain_ratio_np
.endc
.end
