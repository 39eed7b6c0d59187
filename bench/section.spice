allpass section: small-signal response and saturation margins
.include spice/section.spice
.param ibp=3u tail=6u

* bias currents at their nominal values; the bias tree has its own bench
vdd vdd 0 {vdd}
ibp vdd_ibp 0 {ibp}
vbp vdd_ibp xs_ibp 0
ibq xs_ibq 0 3u
ibr xs_ibr 0 3u
itl vdd xs_itl {tail}

xs vdd 0 p n oa ob xp xn dp dm xs_ibp xs_ibq xs_ibr xs_itl 0 section

* drive: dc-free copies of the previous section, 1 Mohm and 50 fF each
iinp 0 p dc 0 ac 1
rsp p 0 1meg
csp p 0 50f
iinn n 0 dc 0 ac 1
rsn n 0 1meg
csn n 0 50f
itest 0 n dc 0 ac 0

* loads: outputs at 0.9 V, next section inputs at 0.55 V, detector at 0.9 V
vloa oa 0 0.9
vlob ob 0 0.9
vlxp xp 0 0.55
vlxn xn 0 0.55
vldp dp 0 0.9
vldm dm 0 0.9

.control
alterparam ibp=8u
reset
op
* saturation margin of every device that must be saturated
set nlist = ( xs.xcd.xmd1p xs.xcd.xmd2p xs.xcd.xmmfp xs.xcd.xmmsp xs.xcd.xmnfp xs.xcd.xmd1n xs.xcd.xmd2n )
set nlist = ( $nlist xs.xcd.xmmfn xs.xcd.xmmsn xs.xcd.xmnfn xs.xcd.xmzp1 xs.xcd.xmzp2 xs.xcd.xmzn1 xs.xcd.xmzn2 )
set nlist = ( $nlist xs.xcd.xmzn3 xs.xcd.xmzn4 xs.xcd.xmt xs.xcd.xmtail xs.xcd.xmg1 xs.xcd.xmg2 xs.xcd.xmn1 )
set nlist = ( $nlist xs.xcd.xmn2 xs.xcd.xmxp2 xs.xcd.xmxn2 xs.xcd.xmdp2 xs.xcd.xmdm2 xs.xcd.xmst xs.xcd.xmsa )
set nlist = ( $nlist xs.xcd.xmsb xs.xrk.xmmc xs.xrk.xmmb xs.xrk.xmm1 xs.xrk.xmm2 xs.xrk.xmrep )
set plist = ( xs.xcd.xmpr xs.xcd.xmpbp xs.xcd.xmpfp xs.xcd.xmcgp xs.xcd.xmpbn xs.xcd.xmpfn xs.xcd.xmcgn )
set plist = ( $plist xs.xcd.xmpz xs.xcd.xmqr xs.xcd.xmqz xs.xcd.xmqv xs.xcd.xmlz xs.xcd.xmlr xs.xcd.xml1 )
set plist = ( $plist xs.xcd.xml2 xs.xcd.xmo1 xs.xcd.xmo2 xs.xcd.xmc1 xs.xcd.xmc2 xs.xcd.xmxp1 xs.xcd.xmxn1 )
set plist = ( $plist xs.xcd.xmdp1 xs.xcd.xmdm1 xs.xcd.xmsla xs.xcd.xmslb xs.xrk.xmpr xs.xrk.xmpb1 xs.xrk.xmpb2 )
set plist = ( $plist xs.xrk.xmpb3 )
let sat_margin_mv = 1e4
foreach dev $nlist
  let margin = 1e3*(abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst = $dev
  end
end
foreach dev $plist
  let margin = 1e3*(abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]))
  if margin < sat_margin_mv
    let sat_margin_mv = margin
    set worst = $dev
  end
end
echo "worst device: $worst"
print v(xs.z) v(xs.vr) v(xs.xcd.lz) v(xs.xcd.tl) v(xs.xcd.l1) v(xs.xcd.s) v(xs.xrk.vg)
print sat_margin_mv
alterparam ibp=3u
reset
op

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

* section response, p and n driven in opposition
alter itest ac=0
alter iinp ac=1
alter iinn ac=1
ac dec 100 100k 10meg
let g = i(vlxp)
let ph = 180/pi*cph(g)
let mag = abs(g)
meas ac f90 when ph=-90
meas ac gain_f90 find mag at=f90
let f90_mhz = f90/1e6
set f90plot = $curplot

* excess phase at 1/(2 pi Rn C)
ac lin 1 $frc $frc
let excess_deg = -90-180/pi*cph(i(vlxp))
let rn_kohm = {$rcplot}.rn_kohm
let c_pf = {$rcplot}.c_pf
let f_rc_mhz = {$rcplot}.f_rc/1e6
let f90_mhz = {$f90plot}.f90_mhz
let gain_f90 = {$f90plot}.gain_f90
print rn_kohm c_pf f_rc_mhz f90_mhz gain_f90 excess_deg
.endc
.end
