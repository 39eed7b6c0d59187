cccdta: n-to-p gain ratio, copy ratios and transconductor harmonics at both ends of the trim range
.include spice/section.spice
.param ib1=6u trim=2.4u amp=1u zamp=0

vdd vdd 0 {vdd}
vhost vhost 0 {vdd}
vena ena 0 {vdd}
venb enb 0 0
vrun run 0 {vdd}

* host bias outputs and the bias tree
xib1 vhost ib1 host_source iref={ib1}
xib2 vhost ib2 host_source iref=10u
xbias vdd 0 ib1 ib2 ena enb ibp1 ibp2 ibq1 ibq2 ibr1 ibr2 itl1 itl2 iref ibn biastree

* nominal tail trim on both tails, as the amplitude loop sets it
xtrim1 vhost itl1 host_source iref={trim}
xtrim2 vhost itl2 host_source iref={trim}

* section under test; drive at p and n as the previous section's xp and xn
xs vdd 0 p n oa ob xp xn dp dm ibp1 ibq1 ibr1 itl1 run s section
iinp 0 p dc 0 ac 1 sin(0 {amp} 1meg)
iinn 0 n dc 0 ac 1 180 sin(0 {-amp} 1meg)
itest 0 n dc 0 ac 0

* next section, fed through ammeters
vmxp xp xpn 0
vmxn xn xnn 0
xnext vdd 0 xpn xnn ob2 oa2 xp2 xn2 dp2 dm2 ibp2 ibq2 ibr2 itl2 run snext section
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

* holds the correction integrator at its operating point
cservo s 0 1f

* drives z alone, to read the transconductor without the translinear input
iz 0 xs.z dc 0 ac 0 sin(0 {zamp} 1meg)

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

.save v(xs.z) i(vmxp) i(vmxn) i(vmdp) i(vmdm) i(vloa) i(vlob)
.save @m.xs.xcd.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xs.xcd.xmp2.msky130_fd_pr__pfet_01v8[id]

.control
* n-to-p gain ratio from the z response at 20 kHz, integrator held
op
alter cservo=1
alter iinn ac=0
ac lin 1 20k 20k
let zp = vm(xs.z)
set pplot = $curplot
alter iinp ac=0
alter iinn ac=1
ac lin 1 20k 20k
let gain_ratio_np = vm(xs.z)/{$pplot}.zp
set ratioplot = $curplot

* copy ratios at the nominal trim, 1 uA swing on each side
alter iinp ac=1
alter iinn ac=1 180
ac lin 1 1meg 1meg
let drive = 1e-6/mag(i(vmxp))
set drv = $&drive
alterparam amp = $drv
reset
alter cservo=1
tran 10n 8u 0 10n
linearize
let w = 2*pi*1e6*time
let n = length(time)
let win = w[n/2,n-2]
let i1 = @m.xs.xcd.xmp1.msky130_fd_pr__pfet_01v8[id]
let i2 = @m.xs.xcd.xmp2.msky130_fd_pr__pfet_01v8[id]
let x = i1[n/2,n-2]
let x = x - mean(x)
let a1 = sqrt(mean(x*sin(win))^2 + mean(x*cos(win))^2)
let x = i2[n/2,n-2]
let x = x - mean(x)
let a2 = sqrt(mean(x*sin(win))^2 + mean(x*cos(win))^2)
let x = i1[n/2,n-2] - i2[n/2,n-2]
let x = x - mean(x)
let ad = sqrt(mean(x*sin(win))^2 + mean(x*cos(win))^2)
let x = i(vloa)[n/2,n-2]
let x = x - mean(x)
let sa = mean(x*sin(win))
let ca = mean(x*cos(win))
let outa_ratio = sqrt(sa^2 + ca^2)/(5*ad)
let x = i(vlob)[n/2,n-2]
let x = x - mean(x)
let sb = mean(x*sin(win))
let cb = mean(x*cos(win))
let outb_ratio = sqrt(sb^2 + cb^2)/(5*ad)

* outa against the inverted outb; the macro's quadrature error is about this angle
let pin_skew_deg = 180/pi*atan((sa*cb - ca*sb)/(sa*sb + ca*cb))
let x = i(vmxp)[n/2,n-2]
let x = x - mean(x)
let xp_ratio = sqrt(mean(x*sin(win))^2 + mean(x*cos(win))^2)/(0.5*ad)
let x = i(vmxn)[n/2,n-2]
let x = x - mean(x)
let xn_ratio = sqrt(mean(x*sin(win))^2 + mean(x*cos(win))^2)/(0.5*ad)
let x = i(vmdp)[n/2,n-2]
let x = x - mean(x)
let dp_ratio = sqrt(mean(x*sin(win))^2 + mean(x*cos(win))^2)/ad
let x = i(vmdm)[n/2,n-2]
let x = x - mean(x)
let dm_ratio = sqrt(mean(x*sin(win))^2 + mean(x*cos(win))^2)/ad
let x = i(vloa)[n/2,n-2]
let x = x - mean(x)
let h1 = sqrt(mean(x*sin(win))^2 + mean(x*cos(win))^2)
let h2 = sqrt(mean(x*sin(2*win))^2 + mean(x*cos(2*win))^2)
let h3 = sqrt(mean(x*sin(3*win))^2 + mean(x*cos(3*win))^2)
let section_hd2_dbc = 20*log10(h2/h1)
let section_hd3_dbc = 20*log10(h3/h1)
let copy_error_pct = 0
foreach ratio outa_ratio outb_ratio xp_ratio xn_ratio dp_ratio dm_ratio
  if abs($ratio - 1) > copy_error_pct/100
    let copy_error_pct = 100*abs($ratio - 1)
  end
end
set copyplot = $curplot

* third harmonic of an output at the low trim end, z driven alone
alterparam trim = 0
alterparam amp = 0
reset
alter cservo=1
op
alter iinp ac=0
alter iinn ac=0
alter iz ac=1
ac lin 1 1meg 1meg
let drive = 1e-6/mag(i(vmxp))
set drv = $&drive
alterparam zamp = $drv
reset
alter cservo=1
tran 10n 8u 0 10n
linearize
let w = 2*pi*1e6*time
let n = length(time)
let win = w[n/2,n-2]
let x = i(vloa)[n/2,n-2]
let x = x - mean(x)
let h1 = sqrt(mean(x*sin(win))^2 + mean(x*cos(win))^2)
let h3 = sqrt(mean(x*sin(3*win))^2 + mean(x*cos(3*win))^2)
let hd3_trim_low_dbc = 20*log10(h3/h1)
set lowplot = $curplot

* and at the high trim end
alterparam trim = 6u
alterparam amp = 0
alterparam zamp = 0
reset
alter cservo=1
op
alter iinp ac=0
alter iinn ac=0
alter iz ac=1
ac lin 1 1meg 1meg
let drive = 1e-6/mag(i(vmxp))
set drv = $&drive
alterparam zamp = $drv
reset
alter cservo=1
tran 10n 8u 0 10n
linearize
let w = 2*pi*1e6*time
let n = length(time)
let win = w[n/2,n-2]
let x = i(vloa)[n/2,n-2]
let x = x - mean(x)
let h1 = sqrt(mean(x*sin(win))^2 + mean(x*cos(win))^2)
let h3 = sqrt(mean(x*sin(3*win))^2 + mean(x*cos(3*win))^2)
let hd3_trim_high_dbc = 20*log10(h3/h1)

let hd3_trim_low_dbc = {$lowplot}.hd3_trim_low_dbc
let gain_ratio_np = {$ratioplot}.gain_ratio_np
let outa_ratio = {$copyplot}.outa_ratio
let outb_ratio = {$copyplot}.outb_ratio
let xp_ratio = {$copyplot}.xp_ratio
let xn_ratio = {$copyplot}.xn_ratio
let dp_ratio = {$copyplot}.dp_ratio
let dm_ratio = {$copyplot}.dm_ratio
let copy_error_pct = {$copyplot}.copy_error_pct
let section_hd2_dbc = {$copyplot}.section_hd2_dbc
let section_hd3_dbc = {$copyplot}.section_hd3_dbc
let pin_skew_deg = {$copyplot}.pin_skew_deg
print gain_ratio_np outa_ratio outb_ratio xp_ratio xn_ratio dp_ratio dm_ratio copy_error_pct
print section_hd2_dbc section_hd3_dbc pin_skew_deg hd3_trim_low_dbc hd3_trim_high_dbc
.endc
.end
