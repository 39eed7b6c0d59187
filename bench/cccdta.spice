cccdta: n-to-p gain ratio and transconductor harmonics at both ends of the trim range
.include ../spice/section.spice
.param tail=6u amp=1u

* bias stand-ins at their nominal values
vdd vdd 0 {vdd}
ibp vdd_ibp 0 3u
vbp vdd_ibp xs_ibp 0
ibq xs_ibq 0 3u
ibr xs_ibr 0 3u
itl vdd xs_itl {tail}

* loaded by its transresistor and capacitor, as in the section
xs vdd 0 p n oa ob xp xn dp dm xs_ibp xs_ibq xs_ibr xs_itl 0 section

* drive: copies of the previous section, 1 Mohm each
iinp 0 p dc 0 ac 1 sin(0 {amp} 1meg)
rsp p 0 1meg
iinn n 0 dc 0 ac 1 sin(0 {amp} 1meg)
rsn n 0 1meg

vloa oa 0 0.9
vlob ob 0 0.9
vlxp xp 0 0.55
vlxn xn 0 0.55
vldp dp 0 0.9
vldm dm 0 0.9

.control
* n-to-p gain ratio from the z response at 20 kHz, where the n-node pole costs 0.02%
alter iinn ac=0
ac lin 1 20k 20k
let zp = vm(xs.z)
set pplot = $curplot
alter iinp ac=0
alter iinn ac=1
ac lin 1 20k 20k
let gain_ratio_np = vm(xs.z)/{$pplot}.zp
print gain_ratio_np

* third harmonic of an output at the low trim end, 1 uA swing on each side
alterparam tail = 3.6u
reset
alter iinp ac=1
alter iinn ac=1
ac lin 1 1meg 1meg
let drive = 1e-6/mag(i(vlxp))
set drv = $&drive
alterparam amp = $drv
reset
tran 5n 20u 0 5n
linearize i(vloa)
let x = i(vloa)
let n = length(x)
let w = 2*pi*1e6*time
let xs = x[n/2,n-2]
let ws = w[n/2,n-2]
let h1 = sqrt(mean(xs*sin(ws))^2 + mean(xs*cos(ws))^2)
let h3 = sqrt(mean(xs*sin(3*ws))^2 + mean(xs*cos(3*ws))^2)
let hd3_trim_low_dbc = 20*log10(h3/h1)
print hd3_trim_low_dbc

* and at the high trim end
alterparam tail = 9.6u
alterparam amp = 1u
reset
ac lin 1 1meg 1meg
let drive = 1e-6/mag(i(vlxp))
set drv = $&drive
alterparam amp = $drv
reset
tran 5n 20u 0 5n
linearize i(vloa)
let x = i(vloa)
let n = length(x)
let w = 2*pi*1e6*time
let xs = x[n/2,n-2]
let ws = w[n/2,n-2]
let h1 = sqrt(mean(xs*sin(ws))^2 + mean(xs*cos(ws))^2)
let h3 = sqrt(mean(xs*sin(3*ws))^2 + mean(xs*cos(3*ws))^2)
let hd3_trim_high_dbc = 20*log10(h3/h1)
print hd3_trim_high_dbc
.endc
.end
