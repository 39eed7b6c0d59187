# The Verilog-A model's parameters from block runs at this corner, the model's IB1 for 1 MHz,
# and one transient of the macro at that IB1.
#   tclsh bench/model.tcl agreement|sweep|spectrum

source [file join [file dirname [info script]] macro.tcl]
source [file join [file dirname [info script]] .. tools modelfit.tcl]

namespace eval model {
    variable ib1_points {2e-6 4e-6 6e-6 8e-6 16e-6}
    variable ib1_ref 6e-6
    variable trim_nominal 2.4e-6
    variable trim_points {5e-6 7.5e-6}
    variable parameters [dict create]
}

proc model::write {name text} {
    set channel [open [file join $macro::dir $name.spice] w]
    puts $channel "niaquad model bench $name"
    puts $channel ".include [macro::env SIGNOFF_HEADER]"
    puts $channel ".include [macro::env SIGNOFF_NETLIST]"
    puts -nonewline $channel $text
    puts $channel ".end"
    close $channel
}

# runs decks two at a time and returns their figures, a dict of name -> values
proc model::run {names} {
    set result [dict create]
    set pending $names
    while {[llength $pending]} {
        set batch [lrange $pending 0 1]
        set pending [lrange $pending 2 end]
        macro::launch $batch
        foreach name $batch {
            set log [read_file $name.log]
            if {[regexp -line -nocase {^\s*(error|fatal)\b.*$|timestep too small|simulation\(s\) aborted|failed!} $log line]} {
                macro::fail "$name: [string trim $line], see [file join $macro::dir $name.log]"
            }
            if {[catch {modelfit::values $log} figures]} {
                macro::fail "$name: $figures"
            }
            dict set result $name $figures
        }
    }
    return $result
}

proc model::read_file {name} {
    set channel [open [file join $macro::dir $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc model::host_source {} {
    return {
.subckt host_source vsup out iref=10u
iref ga 0 {iref}
icas vc 0 {iref}
xe vc vc vsup vsup sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa ma ga vsup vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb ga vc ma vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xc mc ga vsup vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd out vc mc vsup sky130_fd_pr__pfet_01v8 l=2 w=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
}
}

# The core as the run gives it, schematic or extracted, with the loop opened where section 2's copies
# enter section 1, as in the core bench, but with the amplitude loop's trim on both tails. Prints Rn and
# C of each section from its n node's admittance, each section's phase and gain at its own 1/(2 pi Rn C)
# and at the opened loop's 180 degrees, and the base tail.
proc model::core_deck {name ib1 trim} {
    write $name [format {.param ib1=%g ib2=10u trim=%g
vdd vdd 0 {vdd}
vhost vhost 0 {vdd}
vena ena 0 {vdd}
venb enb 0 0
vrun run 0 {vdd}

* bias trees of the core and of the load core
xib1 vhost ib1 host_source iref={ib1}
xib2 vhost ib2 host_source iref={ib2}
xbias vdd 0 ib1 ib2 ena enb ibp1 ibp2 ibq1 ibq2 ibr1 ibr2 itb1 itl2 iref ibn biastree
vtb1 itb1 itl1 0
xlib1 vhost lib1 host_source iref={ib1}
xlib2 vhost lib2 host_source iref={ib2}
xlbias vdd 0 lib1 lib2 ena enb libp1 libp2 libq1 libq2 libr1 libr2 litl1 litl2 liref libn biastree
vref iref 0 0.9
vbn ibn 0 0.9
vlref liref 0 0.9
vlbn libn 0 0.9

* trim on every tail, as the amplitude loop sets it
xt1 vhost itl1 host_source iref={trim}
xt2 vhost itl2 host_source iref={trim}
xlt1 vhost litl1 host_source iref={trim}
xlt2 vhost litl2 host_source iref={trim}

xdut vdd 0 out0 out90 out180 out270 d0 d90 d180 d270 p1 n1 n2 x2p x2n
+ ibp1 ibq1 ibr1 itl1 ibp2 ibq2 ibr2 itl2 run s1 s2 niaquad_core
itp 0 p1 dc 0 ac 1
itn n1 0 dc 0 ac 1
itn2 0 n2 dc 0 ac 0

* the break drives section 1 of a second core
vsp x2n lp1 0
vsn x2p ln1 0
xload vdd 0 lo0 lo90 lo180 lo270 ld0 ld90 ld180 ld270 lp1 ln1 ln2 lx2p lx2n
+ libp1 libq1 libr1 litl1 libp2 libq2 libr2 litl2 run ls1 ls2 niaquad_core
vlo0 lo0 0 0.9
vlo90 lo90 0 0.9
vlo180 lo180 0 0.9
vlo270 lo270 0 0.9
vlx2p lx2p 0 0.55
vlx2n lx2n 0 0.55

* detector inputs and mixer inputs at 0.9 V
vd0 d0 0 0.9
vd90 d90 0 0.9
vd180 d180 0 0.9
vd270 d270 0 0.9
vld0 ld0 0 0.9
vld90 ld90 0 0.9
vld180 ld180 0 0.9
vld270 ld270 0 0.9
cl0 out0 0 2p
rl0 out0 m0 200
vload0 m0 0 0.9
cl90 out90 0 2p
rl90 out90 m90 200
vload90 m90 0 0.9
cl180 out180 0 2p
rl180 out180 m180 200
vload180 m180 0 0.9
cl270 out270 0 2p
rl270 out270 m270 200
vload270 m270 0 0.9
%s
.control
op
let tail_base_ua = 1e6*i(vtb1)
set tail = $&tail_base_ua

* rn and c of each section from its n node's admittance at 20 kHz
alter itp ac=0
ac lin 1 20k 20k
let y = -1/v(n1)
let rn1_kohm = 1e-3/real(y)
let c1_pf = 1e12*imag(y)/(2*pi*20e3)
let frc = 1e9/(2*pi*rn1_kohm*c1_pf)
set frc1 = $&frc
set y1plot = $curplot
alter itn ac=0
alter itn2 ac=1
ac lin 1 20k 20k
let y = 1/v(n2)
let rn2_kohm = 1e-3/real(y)
let c2_pf = 1e12*imag(y)/(2*pi*20e3)
let frc = 1e9/(2*pi*rn2_kohm*c2_pf)
set frc2 = $&frc
set y2plot = $curplot

* phase of each section, 180 degrees at the low end and 90 at 1/(2 pi Rn C) in an ideal allpass
alter itn2 ac=0
alter itp ac=1
alter itn ac=1
ac dec 200 50k 10meg
let out1 = i(vload0) - i(vload180)
let out2 = i(vload270) - i(vload90)
let shift1 = 180/pi*cph(-out1)
let shift2 = 180/pi*cph(out2/out1)
let shift1 = shift1 - 360*floor(shift1[0]/360)
let shift2 = shift2 - 360*floor(shift2[0]/360)
let gain2 = abs(out2/out1)
let gain1 = abs(i(vsp))/gain2
let loop = abs(i(vsp))
let shift_sum = shift1 + shift2
meas ac f180 when shift_sum=180
meas ac loop_gain find loop at=f180
meas ac phase1 find shift1 at=$frc1
meas ac phase2 find shift2 at=$frc2
meas ac section_gain1 find gain1 at=$frc1
meas ac section_gain2 find gain2 at=$frc2
let excess1_deg = 90 - phase1
let excess2_deg = 90 - phase2

* the same at the opened loop's 180 degrees, near where the loop oscillates
set fosc = $&f180
meas ac phase1_osc find shift1 at=$fosc
meas ac phase2_osc find shift2 at=$fosc
meas ac gain1_osc find gain1 at=$fosc
meas ac gain2_osc find gain2 at=$fosc
let excess1_osc_deg = 180 - 2*180/pi*atan(f180/$frc1) - phase1_osc
let excess2_osc_deg = 180 - 2*180/pi*atan(f180/$frc2) - phase2_osc
let f180_mhz = f180/1e6
let rn1_kohm = {$y1plot}.rn1_kohm
let c1_pf = {$y1plot}.c1_pf
let rn2_kohm = {$y2plot}.rn2_kohm
let c2_pf = {$y2plot}.c2_pf
let tail_base_ua = $tail
print rn1_kohm c1_pf rn2_kohm c2_pf excess1_deg excess2_deg section_gain1 section_gain2
print excess1_osc_deg excess2_osc_deg phase1_osc phase2_osc gain1_osc gain2_osc f180_mhz loop_gain tail_base_ua
.endc
} $ib1 $trim [host_source]]
}

# n-to-p gain of the copies into z, on the section's schematic, as the cccdta bench reads it
proc model::gain_deck {name} {
    write $name [format {.include spice/section.spice
.param ib1=6u trim=2.4u
vdd vdd 0 {vdd}
vhost vhost 0 {vdd}
vena ena 0 {vdd}
venb enb 0 0
vrun run 0 {vdd}
xib1 vhost ib1 host_source iref={ib1}
xib2 vhost ib2 host_source iref=10u
xbias vdd 0 ib1 ib2 ena enb ibp1 ibp2 ibq1 ibq2 ibr1 ibr2 itl1 itl2 iref ibn biastree
xtrim1 vhost itl1 host_source iref={trim}
xtrim2 vhost itl2 host_source iref={trim}
xln ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs vdd 0 p n oa ob xp xn dp dm ibp1 ibq1 ibr1 itl1 run s section
iinp 0 p dc 0 ac 1
iinn 0 n dc 0 ac 0
xnext vdd 0 xp xn ob2 oa2 xp2 xn2 dp2 dm2 ibp2 ibq2 ibr2 itl2 run snext section
vlxp2 xp2 0 0.55
vlxn2 xn2 0 0.55
xpk vdd 0 iref dp dp2 dm dm2 enb err low high vbp peakdet
verr err 0 0.95
vlow low 0 {vdd/2}
vhigh high 0 {vdd/2}
vloa oa 0 0.9
vlob ob 0 0.9
vloa2 oa2 0 0.9
vlob2 ob2 0 0.9
cservo s 0 1
%s
.control
op
ac lin 1 20k 20k
let zp = vm(xs.z)
set pplot = $curplot
alter iinp ac=0
alter iinn ac=1
ac lin 1 20k 20k
let gain_ratio_np = vm(xs.z)/{$pplot}.zp
print gain_ratio_np
.endc
} [host_source]]
}

# the circuit of a block bench with the model bench's own, shorter control section
proc model::block_deck {name bench control {extra {}}} {
    set channel [open [file join $macro::root bench $bench.spice]]
    set lines [split [read $channel] \n]
    close $channel
    set circuit [lrange $lines 1 [expr {[lsearch -exact $lines .control] - 1}]]
    if {[llength $circuit] == [llength $lines] - 1} {
        macro::fail "bench/$bench.spice has no control section"
    }
    write $name "[join $circuit \n]\n$extra\n$control"
}

# trim gain at the nominal trim, the trim at the low end of the error node, C_agc, R_z and the preset
proc model::agc_control {} {
    return {.control
dc verr 0.6 1.1 10m
let trim = i(vm1)
let gt = -deriv(trim)
meas dc m_err_nom when trim=2.4u fall=last
meas dc m_gain find gt when trim=2.4u fall=last
let err_nom_v = m_err_nom
let trim_gain_us = 1e6*m_gain
print err_nom_v trim_gain_us
set enom = $&m_err_nom
alter verr dc = 0.3
op
let trim_max_ua = 1e6*i(vm1)
print trim_max_ua
alter verr dc = $enom
ac lin 1 1k 1k
let cagc_pf = -imag(i(verr))/(2*pi*1e3)*1e12
print cagc_pf
ac lin 1 10meg 10meg
let rz_kohm = -1/real(i(verr))/1e3
let cerr_pf = -imag(i(verr))/(2*pi*10e6)*1e12
print rz_kohm cerr_pf
alter vhold dc = {vdd}
op
let vpre = v(xdut.vpre)
alter verr dc = $&vpre
op
let trim_preset_ua = i(vm1)*1e6
print trim_preset_ua
.endc
}
}

# the detector's balance and gain at 1 MHz, from two amplitudes as the peakdet bench finds them
proc model::peakdet_control {} {
    return {.control
op
let iref_ua = i(vmi)*1e6
save i(verr) i(vlow) i(vhigh)
alterparam f0=1meg
alterparam amp=2u
reset
tran 5n 8u 0 5n
meas tran ie1 avg i(verr) from=4u to=8u
meas tran il1 avg i(vlow) from=4u to=8u
meas tran ih1 avg i(vhigh) from=4u to=8u
set ie1 = $&ie1
set il1 = $&il1
set ih1 = $&ih1
alterparam amp=2.2u
reset
tran 5n 8u 0 5n
meas tran ie2 avg i(verr) from=4u to=8u
meas tran il2 avg i(vlow) from=4u to=8u
meas tran ih2 avg i(vhigh) from=4u to=8u
let kd_ua_per_ln = 1e6*abs(ie2 - $ie1)/ln(1.1)
let setpoint_1p0_pct = 100*(sqrt(1 - 0.21*$ie1/(ie2 - $ie1)) - 1)
let window_low_pct = 100*(sqrt(1 - 0.21*$il1/(il2 - $il1)) - 1)
let window_high_pct = 100*(sqrt(1 - 0.21*$ih1/(ih2 - $ih1)) - 1)
print kd_ua_per_ln setpoint_1p0_pct window_low_pct window_high_pct

* the detector's pole: the error current's response to a small current at D0 that sits on a DC offset
* of 0.5 uA, where the square law turns it into a linear term, against its value at 10 kHz
alterparam amp=0
reset
op
alter idet dc=0.5u
alter idet ac=1
ac dec 50 10k 100meg
let h = mag(i(verr))
let h0 = h[0]
let hn = h/h0
meas ac fdet when hn=0.7071
let det_pole_mhz = fdet/1e6
print det_pole_mhz
.endc
}
}

proc model::blocks {} {
    variable ib1_points
    variable ib1_ref
    variable trim_nominal
    variable trim_points
    set names {}
    foreach ib1 $ib1_points {
        set name core_[format %.0f [expr {$ib1 * 1e6}]]u
        core_deck $name $ib1 $trim_nominal
        lappend names $name
    }
    foreach trim $trim_points {
        set name core_trim_[format %.0f [expr {$trim * 1e7}]]
        core_deck $name $ib1_ref $trim
        lappend names $name
    }
    gain_deck gain
    block_deck agc agc [agc_control]
    block_deck peakdet peakdet [peakdet_control] {idet 0 d0 dc 0 ac 0}
    lappend names gain agc peakdet
    return [run $names]
}

# model parameters from the block figures
proc model::fit {figures} {
    variable ib1_points
    variable ib1_ref
    variable trim_nominal
    variable trim_points
    variable parameters
    set core {rn1_kohm c1_pf rn2_kohm c2_pf excess1_deg excess2_deg excess1_osc_deg excess2_osc_deg
        gain1_osc gain2_osc f180_mhz tail_base_ua}

    set g [lindex [modelfit::require [dict get $figures gain] gain_ratio_np gain] 0]

    # over IB1 at the nominal trim
    foreach ib1 $ib1_points {
        set name core_[format %.0f [expr {$ib1 * 1e6}]]u
        set section [section [dict get $figures $name] $g $name]
        set tag [format %.0f [expr {$ib1 * 1e6}]]
        foreach {figure key} {rn1_%su_kohm rn1 rn2_%su_kohm rn2 excess1_%su_deg e1 excess2_%su_deg e2
                excess1_osc_%su_deg o1 excess2_osc_%su_deg o2 gmrk1_%su g1 gmrk2_%su g2 f180_%su_mhz f180} {
            puts [format "[format $figure $tag] = %.5g" [dict get $section $key]]
        }
        lappend rn_mean [expr {sqrt([dict get $section rn1] * [dict get $section rn2])}]
        lappend pole_mean [expr {sqrt([dict get $section x1] * [dict get $section x2])}]
        lappend gain_mean [expr {sqrt([dict get $section g1] * [dict get $section g2])}]
        if {$ib1 == $ib1_ref} {
            set reference $section
        }
    }
    lassign [modelfit::log_quadratic $ib1_points $rn_mean $ib1_ref] - rn_slope rn_curv
    lassign [modelfit::log_quadratic $ib1_points $pole_mean $ib1_ref] - pole_slope pole_curv
    lassign [modelfit::log_quadratic $ib1_points $gain_mean $ib1_ref] - gain_slope gain_curv
    set base [dict get $reference base]

    # over the tail at the reference IB1
    set index [lsearch -real $ib1_points $ib1_ref]
    set tails [list [expr {$base * 1e-6 + $trim_nominal}]]
    set pole_tail [list [lindex $pole_mean $index]]
    set gain_tail [list [lindex $gain_mean $index]]
    foreach trim $trim_points {
        set name core_trim_[format %.0f [expr {$trim * 1e7}]]
        set section [section [dict get $figures $name] $g $name]
        lappend tails [expr {$base * 1e-6 + $trim}]
        lappend pole_tail [expr {sqrt([dict get $section x1] * [dict get $section x2])}]
        lappend gain_tail [expr {sqrt([dict get $section g1] * [dict get $section g2])}]
    }
    set pole_tail_exp [modelfit::log_slope $tails $pole_tail]
    set gain_tail_exp [modelfit::log_slope $tails $gain_tail]

    # amplitude loop
    lassign [modelfit::require [dict get $figures agc] \
        {err_nom_v trim_gain_us trim_max_ua rz_kohm cagc_pf cerr_pf trim_preset_ua} agc] \
        err_nom trim_gain trim_max rz cagc cerr preset
    lassign [modelfit::require [dict get $figures peakdet] \
        {setpoint_1p0_pct kd_ua_per_ln window_low_pct window_high_pct det_pole_mhz} peakdet] \
        setpoint kd low high det_pole

    dict with reference {
        set parameters [dict create \
            ib1_ref $ib1_ref rn1 [expr {$rn1 * 1e3}] rn2 [expr {$rn2 * 1e3}] rn_slope [expr {-$rn_slope}] \
            rn_curv [expr {-$rn_curv}] c1 [expr {$c1 * 1e-12}] c2 [expr {$c2 * 1e-12}] gnp $g \
            gmrk1 $g1 gmrk2 $g2 gain_slope $gain_slope gain_curv $gain_curv gain_tail_exp $gain_tail_exp \
            xpole1 $x1 xpole2 $x2 xpole_slope $pole_slope xpole_curv $pole_curv xpole_tail_exp $pole_tail_exp \
            tail_base [expr {$base * 1e-6}] trim_nom $trim_nominal trim_gain [expr {$trim_gain * 1e-6}] \
            err_nom $err_nom trim_max [expr {$trim_max * 1e-6}] \
            trim_preset [expr {$preset * 1e-6}] amp_ratio [expr {1 + $setpoint / 100}] kd [expr {$kd * 1e-6}] \
            det_pole [expr {$det_pole * 1e6}] rz [expr {$rz * 1e3}] cagc [expr {$cagc * 1e-12}] \
            cerr [expr {$cerr * 1e-12}] \
            win_low [expr {(1 + $low / 100) / (1 + $setpoint / 100)}] \
            win_high [expr {(1 + $high / 100) / (1 + $setpoint / 100)}]]
        set printed [list rn1_kohm $rn1 rn2_kohm $rn2 c1_pf $c1 c2_pf $c2 gain_np $g gmrk1 $g1 gmrk2 $g2 \
            excess1_deg $e1 excess2_deg $e2 excess1_osc_deg $o1 excess2_osc_deg $o2 xpole1 $x1 xpole2 $x2]
    }
    foreach {figure value} [concat $printed [list rn_ib1_exp [expr {-$rn_slope}] gain_tail_exp $gain_tail_exp \
            xpole_tail_exp $pole_tail_exp tail_base_ua $base trim_gain_us $trim_gain trim_max_ua $trim_max \
            rz_kohm $rz cagc_pf $cagc cerr_pf $cerr \
            kd_ua_per_ln $kd det_pole_mhz $det_pole setpoint_pct $setpoint]] {
        puts [format "%s = %.5g" $figure $value]
    }
    write_parameters
}

# one core run's section constants: the excess pole over 1/(2 pi Rn C) that gives each section's phase at
# the opened loop's 180 degrees, and gm RK as the gain there less the pole's and the allpass's magnitude
proc model::section {figures g context} {
    set pi [expr {acos(-1)}]
    lassign [modelfit::require $figures {rn1_kohm c1_pf rn2_kohm c2_pf excess1_deg excess2_deg
        excess1_osc_deg excess2_osc_deg phase1_osc phase2_osc gain1_osc gain2_osc f180_mhz tail_base_ua} \
        $context] rn1 c1 rn2 c2 e1 e2 o1 o2 p1 p2 t1 t2 f180 base
    set result [dict create rn1 $rn1 c1 $c1 rn2 $rn2 c2 $c2 e1 $e1 e2 $e2 o1 $o1 o2 $o2 f180 $f180 base $base]
    foreach k {1 2} rn [list $rn1 $rn2] c [list $c1 $c2] phase [list $p1 $p2] gain [list $t1 $t2] {
        set u [expr {$f180 * 1e6 * 2 * $pi * $rn * 1e3 * $c * 1e-12}]
        if {[catch {modelfit::section_pole $u $g $phase $gain} constants]} {
            macro::fail "$context, section $k: $constants"
        }
        lassign $constants pole gmrk
        dict set result x$k $pole
        dict set result g$k $gmrk
    }
    return $result
}

proc model::write_parameters {} {
    variable parameters
    set channel [open [file join $macro::dir niaquad_model.spice] w]
    puts -nonewline $channel ".model niaquad_model niaquad"
    dict for {key value} $parameters {
        puts -nonewline $channel "\n+ $key=[format %.6g $value]"
    }
    puts $channel ""
    close $channel
}

# one transient of the model with the bench's host: bias from 1 us, run from 5 us
proc model::model_deck {name ib1 tstop} {
    set channel [open [file join $macro::dir $name.spice] w]
    puts $channel "niaquad model $name"
    puts $channel ".param vdd=1.8 ib1=$ib1"
    puts $channel ".include niaquad_model.spice"
    puts $channel {iib1 0 ib1 dc {ib1}
iib2 0 ib2 dc 10u
vbias bias_en 0 pwl(0 0 1u 0 1.002u {vdd})
vrun run 0 pwl(0 0 5u 0 5.002u {vdd})
n1 ib1 ib2 bias_en run amp_ok out0 out90 out180 out270 niaquad_model
cl0 out0 0 2p
rl0 out0 m0 200
vload0 m0 0 0.9
cl90 out90 0 2p
rl90 out90 m90 200
vload90 m90 0 0.9
cl180 out180 0 2p
rl180 out180 m180 200
vload180 m180 0 0.9
cl270 out270 0 2p
rl270 out270 m270 200
vload270 m270 0 0.9
camp amp_ok 0 1p}
    puts $channel ".control"
    puts $channel "pre_osdi niaquad.osdi"
    puts $channel "save i(vload0) i(vload90) i(vload180) i(vload270) v(amp_ok)"
    puts $channel "tran 2n $tstop 0 5n"
    puts $channel "let i0 = i(vload0)"
    puts $channel "let i90 = i(vload90)"
    puts $channel "let i180 = i(vload180)"
    puts $channel "let i270 = i(vload270)"
    puts $channel "let amp_ok = v(amp_ok)"
    puts $channel "linearize i0 i90 i180 i270 amp_ok"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "wrdata $name.txt i0 i90 i180 i270 amp_ok"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

proc model::link_model {} {
    set image [file join $macro::root build model niaquad.osdi]
    if {![file exists $image]} {
        macro::fail "no model image $image; run make model"
    }
    set link [file join $macro::dir niaquad.osdi]
    file delete -force $link
    file link -symbolic $link $image
}

# the model's frequency and spectrum at one IB1
proc model::model_run {name ib1 {tstop 80u} {cycles 20}} {
    model_deck $name $ib1 $tstop
    run [list $name]
    if {[catch {oscmeas::spectrum [macro::table $name] $cycles} result]} {
        macro::fail "model at ib1 = $ib1: $result"
    }
    return $result
}

# IB1 for a frequency in the model: two points, then power-law steps to 0.1%
proc model::model_ib1 {target} {
    set ib1a 5e-6
    set ib1b 8e-6
    set fa [dict get [model_run model_search1 $ib1a] freq_mhz]
    set fb [dict get [model_run model_search2 $ib1b] freq_mhz]
    set ib1 [macro::ib1_for $target $ib1a $fa $ib1b $fb]
    for {set step 0} {$step < 4} {incr step} {
        set result [model_run model_search3 $ib1]
        set freq [dict get $result freq_mhz]
        if {abs($freq / $target - 1) < 1e-3} {
            return [list $ib1 $result]
        }
        if {abs($fa - $freq) < abs($fb - $freq)} {
            set next [macro::ib1_for $target $ib1a $fa $ib1 $freq]
            set ib1b $ib1
            set fb $freq
        } else {
            set next [macro::ib1_for $target $ib1 $freq $ib1b $fb]
            set ib1a $ib1
            set fa $freq
        }
        set ib1 $next
    }
    macro::fail [format "model: no IB1 within 0.1%% of %.4g MHz after four steps (last %.5g MHz)" $target $freq]
}

proc model::agreement {} {
    fit [blocks]
    link_model
    lassign [model_ib1 1.0] ib1 result
    set fmodel [dict get $result freq_mhz]
    puts [format "model_ib1_ua = %.5g" [expr {$ib1 * 1e6}]]
    puts [format "f_model_mhz = %.5g" $fmodel]
    puts [format "model_amplitude_error_pct = %.4g" [dict get $result amplitude_error_pct]]
    puts [format "model_thd_dbc = %.2f" [dict get $result thd_dbc]]

    # the transistors at the same IB1: the macro on the run's core, schematic or extracted, as the
    # spectrum bench runs it
    set table [macro::transient macro [list ib1 $ib1] 100u]
    if {[catch {oscmeas::spectrum $table 20} measured]} {
        macro::fail "macro at ib1 = $ib1: $measured"
    }
    set ftransistors [dict get $measured freq_mhz]
    puts [format "f_transistors_mhz = %.5g" $ftransistors]
    puts [format "transistors_amplitude_error_pct = %.4g" [dict get $measured amplitude_error_pct]]
    puts [format "freq_error_pct = %.4f" [modelfit::error_pct $fmodel $ftransistors]]
}

# tuning curve of the model over the IB1 range, written to model_sweep.csv
proc model::sweep {} {
    fit [blocks]
    link_model
    set csv [open [file join $macro::dir model_sweep.csv] w]
    puts $csv "ib1_ua,freq_mhz,amplitude_ua,thd_dbc"
    foreach ib1 {2e-6 3e-6 4e-6 6e-6 8e-6 11e-6 16e-6} {
        set tag [format %.0f [expr {$ib1 * 1e6}]]
        set result [model_run model_sweep_${tag}u $ib1 100u]
        set amplitude [expr {([dict get $result amp0_ua] + [dict get $result amp90_ua] \
            + [dict get $result amp180_ua] + [dict get $result amp270_ua]) / 4}]
        puts $csv [format "%g,%.5g,%.4g,%.4g" [expr {$ib1 * 1e6}] [dict get $result freq_mhz] $amplitude \
            [dict get $result thd_dbc]]
        puts [format "f_model_ib1_%su_mhz = %.5g" $tag [dict get $result freq_mhz]]
        puts [format "amplitude_model_ib1_%su_ua = %.4g" $tag $amplitude]
    }
    close $csv
}

# 200 cycles of the model at its IB1 for 1 MHz, after 60 us to settle; harmonics written to
# model_spectrum.csv in dBc of each output's fundamental
proc model::spectrum {} {
    fit [blocks]
    link_model
    lassign [model_ib1 1.0] ib1
    puts [format "model_ib1_ua = %.5g" [expr {$ib1 * 1e6}]]
    model_deck model_spectrum $ib1 270u
    run model_spectrum
    set table [macro::table model_spectrum]
    if {[catch {oscmeas::spectrum $table 200} result]} {
        macro::fail "model spectrum: $result"
    }
    dict for {name value} $result {
        puts [oscmeas::format_figure $name $value]
    }
    lassign [oscmeas::last_cycles $table 200] frequency start stop
    set times [oscmeas::column $table time]
    set csv [open [file join $macro::dir model_spectrum.csv] w]
    puts $csv "harmonic,i0_dbc,i90_dbc,i180_dbc,i270_dbc"
    foreach name $oscmeas::outputs {
        set lines($name) [oscmeas::fourier $times [oscmeas::column $table $name] $start $stop $frequency 9]
    }
    for {set k 2} {$k <= 9} {incr k} {
        set row $k
        foreach name $oscmeas::outputs {
            set fundamental [lindex $lines($name) 0 0]
            set line [lindex $lines($name) [expr {$k - 1}] 0]
            lappend row [format %.2f [expr {20 * log10(max($line / $fundamental, 1e-10))}]]
        }
        puts $csv [join $row ,]
        puts [format "hd%d_dbc = %s" $k [lindex $row 1]]
    }
    close $csv
}

macro::prepare
set command [lindex $argv 0]
if {$command ni {agreement sweep spectrum}} {
    macro::fail "usage: tclsh bench/model.tcl agreement|sweep|spectrum"
}
if {[catch {model::$command} message options]} {
    if {[dict get $options -errorcode] ne "MODELFIT"} {
        set message [dict get $options -errorinfo]
    }
    macro::fail $message
}
