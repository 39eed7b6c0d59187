allpass section: response, servo residual and saturation margins, loaded by the next section
.include spice/section.spice
.param ib1=6u trim=2.4u

vdd vdd 0 {vdd}
vhost vhost 0 {vdd}
vena ena 0 {vdd}
venb enb 0 0
vhold hold 0 0

* host bias outputs and the bias tree
xib1 vhost ib1 host_source iref={ib1}
xib2 vhost ib2 host_source iref=10u
xbias vdd 0 ib1 ib2 ena enb ibp1 ibp2 ibq1 ibq2 ibr1 ibr2 itl1 itl2 iref ibn biastree

* nominal tail trim on both tails, as the amplitude loop sets it
xtrim1 vhost itl1 host_source iref={trim}
xtrim2 vhost itl2 host_source iref={trim}

* kick current, received as in the power-down control
xln ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* section under test; drive at p and n as the previous section's xp and xn
xs vdd 0 p n oa ob xp xn dp dm ibp1 ibq1 ibr1 itl1 hold section
iinp 0 p dc 0 ac 1
iinn 0 n dc 0 ac 1 180
rsp p 0 1meg
rsn n 0 1meg
itest 0 n dc 0 ac 0

* next section, fed through ammeters
vmxp xp xpn 0
vmxn xn xnn 0
xnext vdd 0 xpn xnn ob2 oa2 xp2 xn2 dp2 dm2 ibp2 ibq2 ibr2 itl2 hold section
vlxp2 xp2 0 0.55
vlxn2 xn2 0 0.55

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

* shunts the servo integrator for one ac run, to read the servo's phase
cservo xs.xcd.s 0 1f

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
set nlist = ( d1p d2p mfp msp nfp d1n d2n mfn msn nfn pzn zp1 zp2 zn1 zn2 zn3 zn4 qn vcn qc t tr )
set nlist = ( $nlist s1 s2 f1 f2 n1 nc1 xn2 xnc2 dm2 dmc2 svc4 n2 nc2 xp2 xpc2 dp2 dpc2 corr )
set plist = ( pr pbp pfp cgp pbn pfn cgn pz pzc pzb qr qa qb vcp tp tail1 tail2 g1 g2 )
set plist = ( $plist p1 c1 o1 oc1 xp1 xpc1 dp1 dpc1 k1 kc1 svc1 )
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
print v(xs.z) v(xs.vr) v(xs.xcd.s) v(xs.xcd.vcn) v(xs.xcd.vcp)
let servo_top_v = v(xs.xcd.s)
set opplot = $curplot

* residual dc of id at nominal IB1, read on the detector copy
alterparam ib1=6u
reset
op
let id_dc_na = 1e9*i(vmdp)
let servo_v = v(xs.xcd.s)
set dcplot = $curplot
print v(xs.z) v(xs.vr) v(xs.xcd.s) id_dc_na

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
alter iinp ac=1
alter iinn ac=0
ac lin 1 20k 20k
let zp = vm(xs.z)
set zpplot = $curplot
alter iinp ac=0
alter iinn ac=1
ac lin 1 20k 20k
let gain_ratio_np = vm(xs.z)/{$zpplot}.zp
set gainplot = $curplot

* response into the next section's p input with the servo integrator shunted, phase taken from 10 kHz
alter iinp ac=1
alter iinn ac=1 180
ac dec 100 10k 10meg
let g = i(vmxp)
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
let excess_deg = -90 - 180/pi*(cph(i(vmxp)) - {$f90plot}.ph0)
set excessplot = $curplot

* servo phase at 0.7 MHz: the same response with the integrator in place
ac lin 1 0.7meg 0.7meg
let ph_servo = 180/pi*cph(i(vmxp))
set servoplot = $curplot
alter cservo=1f
ac lin 1 0.7meg 0.7meg
let servo_phase_deg = 180/pi*cph(i(vmxp)) - {$servoplot}.ph_servo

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
print rn_kohm c_pf f_rc_mhz f90_mhz gain_f90 phase_1mhz_deg excess_deg servo_phase_deg pin_skew_deg
print sat_margin_mv id_dc_na servo_top_v servo_v gain_ratio_np
.endc
.end
